//------------------------------------------------------------------------------
// sumloc_ctrl.sv   SUMLOC control logic, top level
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module sumloc_ctrl (
  input  logic       clk_ctrl,
  input  logic       rst_n,
  input  logic       d64,
  input  logic       win_lo,
  input  logic       win_hi,
  input  logic       standby,
  input  logic       we,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [4:0] band,
  output logic       en_ref,
  output logic       en_vco,
  output logic       en_sspd,
  output logic       en_pump,
  output logic       en_fll,
  output logic       en_div,
  output logic       en_lpf,
  output logic       en_clk,
  output logic       hold,
  output logic       preset0,
  output logic       preset1,
  output logic       rst_div,
  output logic       lock,
  output logic       cal_fail,
  output logic       ref_lost,
  output logic [3:0] state
);

  localparam int WIDTH = 12;

  logic             ctrl_rst_n;
  logic             d64_rst_n;
  logic [WIDTH-1:0] gray;
  logic             ref_toggle;
  logic             lost_event;
  logic             lost_event_sync;
  logic             ref_lost_sync;
  logic             win_lo_sync;
  logic             win_hi_sync;
  logic             standby_sync;

  logic                    win_run;
  logic [9:0]              win_len;
  logic                    done;
  logic [WIDTH-1:0]        count;
  logic                    tracking;
  logic signed [WIDTH-1:0] drift;

  logic       soft_reset;
  logic       recal;
  logic       man_en;
  logic       standby_reg;
  logic [4:0] man_band;
  logic [7:0] search_win;
  logic [7:0] final_win;
  logic [7:0] lock_win;
  logic [3:0] lock_tol;
  logic [3:0] drift_tol;
  logic [3:0] lock_run;
  logic [7:0] fll_time;
  logic [7:0] settle_time;
  logic [7:0] wake_time;

  logic       en_pump_seq;
  logic       en_fll_seq;
  logic       en_div_seq;
  logic       div_run;
  logic       lock_seq;
  logic [1:0] preset;

  //---- resets ----------------------------------------------------------------
  reset_sync ctrl_reset (
    .clk        (clk_ctrl),
    .rst_n      (rst_n),
    .rst_sync_n (ctrl_rst_n)
  );

  reset_sync d64_reset (
    .clk        (d64),
    .rst_n      (rst_n),
    .rst_sync_n (d64_rst_n)
  );

  //---- /64 domain ------------------------------------------------------------
  d64_count #(.WIDTH(WIDTH)) counter (
    .d64   (d64),
    .rst_n (d64_rst_n),
    .gray  (gray)
  );

  ref_watchdog watchdog (
    .d64        (d64),
    .rst_n      (d64_rst_n),
    .ref_toggle (ref_toggle),
    .ref_lost   (ref_lost),
    .lost_event (lost_event)
  );

  //---- ref/4 toggle for the watchdog -----------------------------------------
  always_ff @(posedge clk_ctrl or negedge ctrl_rst_n)
    if (!ctrl_rst_n)
      ref_toggle <= 1'b0;
    else
      ref_toggle <= ~ref_toggle;

  //---- asynchronous inputs, two-flop synchronisers ---------------------------
  sync_2ff #(.WIDTH(5)) input_sync (
    .clk   (clk_ctrl),
    .rst_n (ctrl_rst_n),
    .d     ({ref_lost,      lost_event,      win_lo,      win_hi,      standby}),
    .q     ({ref_lost_sync, lost_event_sync, win_lo_sync, win_hi_sync, standby_sync})
  );

  //---- count windows ---------------------------------------------------------
  count_window #(.WIDTH(WIDTH)) windows (
    .clk      (clk_ctrl),
    .rst_n    (ctrl_rst_n),
    .gray     (gray),
    .run      (win_run),
    .length   (win_len),
    .done     (done),
    .count    (count),
    .tracking (tracking),
    .drift    (drift)
  );

  //---- registers -------------------------------------------------------------
  ctrl_regs regs (
    .clk         (clk_ctrl),
    .rst_n       (ctrl_rst_n),
    .we          (we),
    .addr        (addr),
    .wdata       (wdata),
    .rdata       (rdata),
    .state       (state),
    .band        (band),
    .lock        (lock_seq && !ref_lost_sync),
    .cal_fail    (cal_fail),
    .ref_lost    (ref_lost_sync),
    .hold        (hold),
    .last_count  (count),
    .soft_reset  (soft_reset),
    .recal       (recal),
    .man_en      (man_en),
    .standby_reg (standby_reg),
    .man_band    (man_band),
    .search_win  (search_win),
    .final_win   (final_win),
    .lock_win    (lock_win),
    .lock_tol    (lock_tol),
    .drift_tol   (drift_tol),
    .lock_run    (lock_run),
    .fll_time    (fll_time),
    .settle_time (settle_time),
    .wake_time   (wake_time)
  );

  //---- sequencer -------------------------------------------------------------
  ctrl_seq sequencer (
    .clk         (clk_ctrl),
    .rst_n       (ctrl_rst_n),
    .done        (done),
    .count       (count),
    .tracking    (tracking),
    .drift       (drift),
    .win_run     (win_run),
    .win_len     (win_len),
    .win_lo      (win_lo_sync),
    .win_hi      (win_hi_sync),
    .standby_req (standby_sync || standby_reg),
    .lost_event  (lost_event_sync),
    .soft_reset  (soft_reset),
    .recal       (recal),
    .man_en      (man_en),
    .man_band    (man_band),
    .search_win  (search_win),
    .final_win   (final_win),
    .lock_win    (lock_win),
    .lock_tol    (lock_tol),
    .drift_tol   (drift_tol),
    .lock_run    (lock_run),
    .fll_time    (fll_time),
    .settle_time (settle_time),
    .wake_time   (wake_time),
    .state       (state),
    .band        (band),
    .en_ref      (en_ref),
    .en_vco      (en_vco),
    .en_sspd     (en_sspd),
    .en_pump     (en_pump_seq),
    .en_fll      (en_fll_seq),
    .en_div      (en_div_seq),
    .en_lpf      (en_lpf),
    .en_clk      (en_clk),
    .hold        (hold),
    .preset      (preset),
    .div_run     (div_run),
    .lock        (lock_seq),
    .cal_fail    (cal_fail)
  );

  //---- outputs ---------------------------------------------------------------
  // The watchdog acts on the pumps and lock directly, because clk_ctrl stops
  // with the reference and the sequencer with it.
  assign en_pump = en_pump_seq && !ref_lost;
  assign en_fll  = en_fll_seq  && !ref_lost;
  assign lock    = lock_seq    && !ref_lost;
  assign en_div  = en_div_seq;
  assign rst_div = !(en_div_seq && div_run);
  assign preset0 = preset[0];
  assign preset1 = preset[1];

endmodule

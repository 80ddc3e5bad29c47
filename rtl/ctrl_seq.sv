//------------------------------------------------------------------------------
// ctrl_seq.sv   start-up, band search, lock and standby sequencer
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_seq (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               done,
  input  logic [11:0]        count,
  input  logic               tracking,
  input  logic signed [11:0] drift,
  output logic               win_run,
  output logic [9:0]         win_len,

  input  logic               win_lo,
  input  logic               win_hi,
  input  logic               standby_req,
  input  logic               lost_event,

  input  logic               soft_reset,
  input  logic               recal,
  input  logic               man_en,
  input  logic [4:0]         man_band,
  input  logic [7:0]         search_win,
  input  logic [7:0]         final_win,
  input  logic [7:0]         lock_win,
  input  logic [3:0]         lock_tol,
  input  logic [3:0]         drift_tol,
  input  logic [3:0]         lock_run,
  input  logic [7:0]         fll_time,
  input  logic [7:0]         settle_time,
  input  logic [7:0]         wake_time,

  output logic [3:0]         state,
  output logic [4:0]         band,
  output logic               en_ref,
  output logic               en_vco,
  output logic               en_sspd,
  output logic               en_pump,
  output logic               en_fll,
  output logic               en_div,
  output logic               en_lpf,
  output logic               en_clk,
  output logic               hold,
  output logic [1:0]         preset,
  output logic               div_run,
  output logic               lock,
  output logic               cal_fail
);

  //---- states ----------------------------------------------------------------
  localparam logic [3:0] S_RESET   = 4'd0,
                         S_BIAS    = 4'd1,
                         S_START   = 4'd2,
                         S_SEARCH  = 4'd3,
                         S_FINAL   = 4'd4,
                         S_FLL     = 4'd5,
                         S_HANDOFF = 4'd6,
                         S_SETTLE  = 4'd7,
                         S_LOCKED  = 4'd8,
                         S_REARM   = 4'd9,
                         S_FAIL    = 4'd10,
                         S_STANDBY = 4'd11,
                         S_WAKE    = 4'd12;

  //---- presets ---------------------------------------------------------------
  localparam logic [1:0] P_NONE = 2'b00,
                         P_LOW  = 2'b01,
                         P_MID  = 2'b10,
                         P_HIGH = 2'b11;

  //---- fixed waits, clk_ctrl cycles ------------------------------------------
  localparam logic [11:0] BIAS_CYCLES = 12'd16;
  localparam logic [11:0] GAP         = 12'd4;    // band or divider change to first count
  // en_pump leads the FLL turn-off by 8 cycles (126 ns at 63.25 MHz) so that
  // the pump's bias can settle before the FLL stops.
  localparam logic [11:0] PUMP_LEAD   = 12'd8;
  // The search can end one band early and the final choice can keep that band,
  // so a window narrowed from one side can need two FLL moves to reach its band.
  localparam logic [1:0]  FLL_MOVES   = 2'd2;

  //---- sequencer registers ---------------------------------------------------
  logic [11:0] timer;
  logic [11:0] deadline;
  logic [2:0]  bit_index;
  logic        below;
  logic        second;
  logic [4:0]  first_band;
  logic [11:0] first_miss;
  logic        fixed_band;
  logic [1:0]  fll_moves;
  logic        fll_up;
  logic [4:0]  fll_first;
  logic [3:0]  exact_run;
  logic [1:0]  searches;
  logic        rearmed;
  logic        calibrated;
  logic [1:0]  wake_step;
  logic        lost_seen;

  //---- lengths and expected counts -------------------------------------------
  // Window registers are in units of 16 reference cycles: 4 clk_ctrl cycles
  // and 8 counts of the /64 tap at lock.
  logic [9:0]  search_len, final_len, lock_len;
  logic [11:0] search_exp, final_exp, lock_exp;
  logic [11:0] settle_cycles, fll_cycles;

  assign search_len    = {search_win, 2'b00};
  assign final_len     = {final_win,  2'b00};
  assign lock_len      = {lock_win,   2'b00};
  assign search_exp    = {1'b0, search_win, 3'b000};
  assign final_exp     = {1'b0, final_win,  3'b000};
  assign lock_exp      = {1'b0, lock_win,   3'b000};
  assign settle_cycles = {2'b00, settle_time, 2'b00};
  assign fll_cycles    = {fll_time, 4'b0000};

  //---- count decisions -------------------------------------------------------
  logic signed [12:0] lock_error;
  logic signed [12:0] final_error;
  logic [11:0]        lock_miss;
  logic [11:0]        final_miss;
  logic [11:0]        drift_size;
  logic               exact;
  logic               fast;
  logic               reaches;
  logic               in_window;
  logic               drift_error;
  logic               result;
  logic               waited;
  logic [4:0]         sar_kept;
  logic [4:0]         sar_next;

  assign lock_error  = $signed({1'b0, count}) - $signed({1'b0, lock_exp});
  assign final_error = $signed({1'b0, count}) - $signed({1'b0, final_exp});
  assign lock_miss   = lock_error[12]  ? 12'(-lock_error)  : lock_error[11:0];
  assign final_miss  = final_error[12] ? 12'(-final_error) : final_error[11:0];
  assign drift_size  = drift[11] ? 12'(-drift) : 12'(drift);

  assign waited      = (timer == '0);
  assign result      = done && win_run && waited;
  assign exact       = (lock_miss <= {8'd0, lock_tol});
  assign fast        = (count > search_exp);
  assign reaches     = below ? (count < final_exp) : (count > final_exp);
  assign in_window   = !win_lo && !win_hi;
  assign drift_error = tracking && win_run && waited && (drift_size > {8'd0, drift_tol});

  always_comb begin
    sar_kept = band;
    if (!fast)
      sar_kept[bit_index] = 1'b0;
    sar_next = sar_kept;
    if (bit_index != 3'd0)
      sar_next[bit_index - 3'd1] = 1'b1;
  end

  //---- state entries ---------------------------------------------------------
  task automatic go_reset;
    state          <= S_RESET;
    band           <= 5'd16;
    en_ref         <= 1'b0;
    en_vco         <= 1'b0;
    en_sspd        <= 1'b0;
    en_pump        <= 1'b0;
    en_fll         <= 1'b0;
    en_div         <= 1'b0;
    en_lpf         <= 1'b0;
    en_clk         <= 1'b0;
    hold           <= 1'b0;
    preset         <= P_NONE;
    div_run        <= 1'b0;
    lock           <= 1'b0;
    cal_fail       <= 1'b0;
    win_run        <= 1'b0;
    win_len        <= '0;
    timer          <= '0;
    deadline       <= '0;
    bit_index      <= '0;
    below          <= 1'b0;
    second         <= 1'b0;
    first_band     <= '0;
    first_miss     <= '0;
    fixed_band     <= 1'b0;
    fll_moves      <= '0;
    fll_up         <= 1'b0;
    fll_first      <= '0;
    exact_run      <= '0;
    searches       <= '0;
    rearmed        <= 1'b0;
    calibrated     <= 1'b0;
    wake_step      <= '0;
  endtask

  task automatic go_fail(input logic [4:0] nearest);
    state    <= S_FAIL;
    band     <= nearest;
    cal_fail <= 1'b1;
    lock     <= 1'b0;
    preset   <= P_NONE;
    en_fll   <= 1'b1;
    en_pump  <= 1'b0;
    win_run  <= 1'b0;
  endtask

  task automatic go_fll(input logic [4:0] candidate);
    state     <= S_FLL;
    band      <= candidate;
    preset    <= P_NONE;
    en_fll    <= 1'b1;
    en_pump   <= 1'b0;
    lock      <= 1'b0;
    win_run   <= 1'b0;
    win_len   <= lock_len;
    timer     <= GAP;
    deadline  <= fll_cycles;
    exact_run <= '0;
  endtask

  task automatic go_search(input logic settled, input logic fresh);
    if (man_en) begin
      fixed_band     <= 1'b1;
      fll_moves      <= '0;
      cal_fail       <= 1'b0;
      calibrated     <= 1'b0;
      go_fll(man_band);
    end else if (!fresh && searches == 2'd2) begin
      go_fail(band);
    end else begin
      searches   <= fresh ? 2'd1 : searches + 2'd1;
      rearmed    <= 1'b0;
      fixed_band <= 1'b0;
      second     <= 1'b0;
      state      <= S_SEARCH;
      band       <= 5'd16;
      bit_index  <= 3'd4;
      below      <= 1'b0;
      preset     <= P_MID;
      en_fll     <= 1'b0;
      en_pump    <= 1'b0;
      lock       <= 1'b0;
      cal_fail   <= 1'b0;
      calibrated <= 1'b0;
      win_run    <= 1'b0;
      win_len    <= search_len;
      timer      <= settled ? GAP : settle_cycles;
    end
  endtask

  task automatic go_final(input logic [4:0] candidate, input logic low_side);
    state   <= S_FINAL;
    band    <= candidate;
    below   <= low_side;
    second  <= 1'b0;
    preset  <= low_side ? P_LOW : P_HIGH;
    win_run <= 1'b0;
    win_len <= final_len;
    timer   <= settle_cycles;
  endtask

  task automatic go_handoff;
    state   <= S_HANDOFF;
    en_pump <= 1'b1;
    win_run <= 1'b0;
    timer   <= PUMP_LEAD;
  endtask

  task automatic go_settle;
    state     <= S_SETTLE;
    en_fll    <= 1'b0;
    en_pump   <= 1'b1;
    win_run   <= 1'b0;
    win_len   <= lock_len;
    timer     <= GAP;
    exact_run <= '0;
  endtask

  task automatic go_rearm;
    if (rearmed) begin
      go_search(1'b0, 1'b0);
    end else begin
      rearmed   <= 1'b1;
      state     <= S_REARM;
      lock      <= 1'b0;
      en_fll    <= 1'b1;
      en_pump   <= 1'b0;
      win_run   <= 1'b0;
      win_len   <= lock_len;
      timer     <= GAP;
      deadline  <= fll_cycles;
      exact_run <= '0;
    end
  endtask

  // A band whose FLL lock point is outside the comparator window, or which
  // never counts exactly, gives way to its neighbour on that side, unless the
  // final choice has already found that neighbour short of the target. Further
  // moves keep the first move's direction, up to FLL_MOVES in all, so the FLL
  // never returns to a band it has given up.
  logic [4:0] up_band, down_band;
  logic       up_open, down_open;

  assign up_band   = band + 5'd1;
  assign down_band = band - 5'd1;
  assign up_open   = band != 5'd31 && !(second && up_band == first_band);
  assign down_open = band != 5'd0  && !(second && down_band == first_band);

  task automatic fll_reject(input logic too_fast);
    if (!fixed_band && (too_fast ? up_open : down_open)
        && (fll_moves == '0 || (fll_moves < FLL_MOVES && too_fast == fll_up))) begin
      fll_moves <= fll_moves + 2'd1;
      fll_up    <= too_fast;
      if (fll_moves == '0)
        fll_first <= band;
      go_fll(too_fast ? up_band : down_band);
    end else begin
      go_fail(fll_moves != '0 ? fll_first : band);
    end
  endtask

  task automatic go_standby;
    state   <= S_STANDBY;
    hold    <= 1'b1;
    en_ref  <= 1'b0;
    en_vco  <= 1'b0;
    en_sspd <= 1'b0;
    en_pump <= 1'b0;
    en_fll  <= 1'b0;
    en_div  <= 1'b0;
    en_clk  <= 1'b0;
    en_lpf  <= 1'b1;
    preset  <= P_NONE;
    div_run <= 1'b0;
    lock    <= 1'b0;
    win_run <= 1'b0;
  endtask

  //---- sequencer -------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      go_reset;
      lost_seen <= 1'b0;
    end else begin
      if (timer != '0)
        timer <= timer - 1'b1;
      if (deadline != '0)
        deadline <= deadline - 1'b1;

      if (soft_reset) begin
        go_reset;

      end else if (standby_req && state != S_RESET && state != S_STANDBY) begin
        go_standby;

      end else if (lost_event != lost_seen) begin
        lost_seen <= lost_event;
        if (state >= S_SEARCH && state <= S_FAIL)
          go_search(1'b0, 1'b1);

      end else if (recal && state >= S_SEARCH && state <= S_FAIL) begin
        go_search(1'b0, 1'b1);

      end else begin
        case (state)

          //---- power-up --------------------------------------------------------
          S_RESET: begin
            state  <= S_BIAS;
            en_ref <= 1'b1;
            en_lpf <= 1'b1;
            timer  <= BIAS_CYCLES;
          end

          S_BIAS:
            if (waited) begin
              state   <= S_START;
              en_vco  <= 1'b1;
              en_sspd <= 1'b1;
              en_clk  <= 1'b1;
              en_div  <= 1'b1;
              band    <= 5'd16;
              preset  <= P_MID;
              timer   <= settle_cycles;
            end

          S_START:
            if (waited) begin
              div_run <= 1'b1;
              go_search(1'b1, 1'b1);
            end

          //---- binary search at mid vtune --------------------------------------
          S_SEARCH: begin
            if (waited)
              win_run <= 1'b1;
            if (result) begin
              if (count == '0) begin
                go_fail(band);
              end else begin
                if (fast)
                  below <= 1'b1;
                if (bit_index == 3'd0) begin
                  go_final(sar_kept, below || fast);
                end else begin
                  band      <= sar_next;
                  bit_index <= bit_index - 3'd1;
                  win_run   <= 1'b0;
                  timer     <= GAP;
                end
              end
            end
          end

          //---- final choice at the vtune end on the target's side --------------
          S_FINAL: begin
            if (waited)
              win_run <= 1'b1;
            if (result) begin
              if (count == '0) begin
                go_fail(band);
              end else if (reaches) begin
                fll_moves <= '0;
                go_fll(band);
              end else if (!second && (below ? band != 5'd31 : band != 5'd0)) begin
                second     <= 1'b1;
                first_band <= band;
                first_miss <= final_miss;
                band       <= below ? band + 5'd1 : band - 5'd1;
                below      <= !below;
                preset     <= below ? P_HIGH : P_LOW;
                win_run    <= 1'b0;
                timer      <= settle_cycles;
              end else begin
                go_fail((second && final_miss > first_miss) ? first_band : band);
              end
            end
          end

          //---- frequency-locked helper -----------------------------------------
          S_FLL: begin
            if (waited)
              win_run <= 1'b1;
            if (result) begin
              if (count == '0)
                go_fail(band);
              else if (!exact)
                exact_run <= '0;
              else if (exact_run + 4'd1 < lock_run)
                exact_run <= exact_run + 4'd1;
              else if (in_window)
                go_handoff;
              else
                fll_reject(win_lo);
            end else if (deadline == '0) begin
              fll_reject(win_lo || (!win_hi && count > lock_exp));
            end
          end

          //---- handoff to the sampling loop ------------------------------------
          S_HANDOFF:
            if (waited)
              go_settle;

          S_SETTLE: begin
            if (waited)
              win_run <= 1'b1;
            if (drift_error) begin
              go_rearm;
            end else if (result) begin
              if (!exact) begin
                go_rearm;
              end else if (exact_run + 4'd1 < lock_run) begin
                exact_run <= exact_run + 4'd1;
              end else begin
                state      <= S_LOCKED;
                lock       <= 1'b1;
                cal_fail   <= 1'b0;
                calibrated <= 1'b1;
                searches   <= '0;
                rearmed    <= 1'b0;
              end
            end
          end

          //---- lock and loss of lock -------------------------------------------
          S_LOCKED:
            if (!in_window)
              go_search(1'b0, 1'b0);
            else if (drift_error || (result && !exact))
              go_rearm;

          S_REARM: begin
            if (waited)
              win_run <= 1'b1;
            if (result) begin
              if (!exact)
                exact_run <= '0;
              else if (exact_run + 4'd1 < lock_run)
                exact_run <= exact_run + 4'd1;
              else if (in_window)
                go_handoff;
              else
                go_search(1'b0, 1'b0);
            end else if (deadline == '0) begin
              go_search(1'b0, 1'b0);
            end
          end

          S_FAIL: ;

          //---- standby and wake ------------------------------------------------
          S_STANDBY:
            if (!standby_req) begin
              state     <= S_WAKE;
              en_ref    <= 1'b1;
              en_vco    <= 1'b1;
              en_sspd   <= 1'b1;
              en_clk    <= 1'b1;
              en_div    <= 1'b1;
              wake_step <= 2'd0;
              timer     <= {4'd0, wake_time};
            end

          // The FLL stays off through the wake, so the sampling loop relocks
          // alone from the held vtune and a random divider phase.
          S_WAKE:
            if (waited)
              case (wake_step)
                2'd0: begin
                  en_pump   <= 1'b1;
                  timer     <= PUMP_LEAD;
                  wake_step <= 2'd1;
                end
                2'd1: begin
                  hold      <= 1'b0;
                  div_run   <= 1'b1;
                  timer     <= GAP;
                  wake_step <= 2'd2;
                end
                default: begin
                  if (calibrated) begin
                    searches <= '0;
                    rearmed  <= 1'b0;
                    go_settle;
                  end else begin
                    go_search(1'b0, 1'b1);
                  end
                end
              endcase

          default:
            go_reset;

        endcase
      end
    end

endmodule

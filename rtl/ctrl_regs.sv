//------------------------------------------------------------------------------
// ctrl_regs.sv   register block on the 8-bit synchronous port
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,

  input  logic [3:0]  state,
  input  logic [4:0]  band,
  input  logic        lock,
  input  logic        cal_fail,
  input  logic        ref_lost,
  input  logic        hold,
  input  logic [11:0] last_count,

  output logic        soft_reset,
  output logic        recal,
  output logic        man_en,
  output logic        standby_reg,
  output logic [4:0]  man_band,
  output logic [7:0]  search_win,
  output logic [7:0]  final_win,
  output logic [7:0]  lock_win,
  output logic [3:0]  lock_tol,
  output logic [3:0]  drift_tol,
  output logic [3:0]  lock_run,
  output logic [7:0]  fll_time,
  output logic [7:0]  settle_time,
  output logic [7:0]  wake_time
);

  //---- addresses -------------------------------------------------------------
  localparam logic [3:0] A_CTRL     = 4'h0,
                         A_STATUS   = 4'h1,
                         A_BAND     = 4'h2,
                         A_MAN_BAND = 4'h3,
                         A_SEARCH   = 4'h4,
                         A_FINAL    = 4'h5,
                         A_LOCK_WIN = 4'h6,
                         A_LOCK_TOL = 4'h7,
                         A_LOCK_RUN = 4'h8,
                         A_FLL      = 4'h9,
                         A_SETTLE   = 4'hA,
                         A_WAKE     = 4'hB,
                         A_COUNT_LO = 4'hC,
                         A_COUNT_HI = 4'hD;

  //---- writes ----------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      soft_reset  <= 1'b0;
      recal       <= 1'b0;
      man_en      <= 1'b0;
      standby_reg <= 1'b0;
      man_band    <= 5'd16;
      search_win  <= 8'd32;
      final_win   <= 8'd64;
      lock_win    <= 8'd16;
      lock_tol    <= 4'd1;
      drift_tol   <= 4'd1;
      lock_run    <= 4'd2;
      fll_time    <= 8'd20;
      settle_time <= 8'd16;
      wake_time   <= 8'd8;
    end else begin
      soft_reset <= 1'b0;
      recal      <= 1'b0;
      if (we)
        case (addr)
          A_CTRL: begin
            soft_reset  <= wdata[0];
            man_en      <= wdata[1];
            standby_reg <= wdata[2];
            recal       <= wdata[3];
          end
          A_MAN_BAND: man_band    <= wdata[4:0];
          A_SEARCH:   search_win  <= wdata;
          A_FINAL:    final_win   <= wdata;
          A_LOCK_WIN: lock_win    <= wdata;
          A_LOCK_TOL: {drift_tol, lock_tol} <= wdata;
          A_LOCK_RUN: lock_run    <= wdata[3:0];
          A_FLL:      fll_time    <= wdata;
          A_SETTLE:   settle_time <= wdata;
          A_WAKE:     wake_time   <= wdata;
          default: ;
        endcase
    end

  //---- reads -----------------------------------------------------------------
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (addr)
        A_CTRL:     rdata <= {5'd0, standby_reg, man_en, 1'b0};
        A_STATUS:   rdata <= {state, hold, ref_lost, cal_fail, lock};
        A_BAND:     rdata <= {3'd0, band};
        A_MAN_BAND: rdata <= {3'd0, man_band};
        A_SEARCH:   rdata <= search_win;
        A_FINAL:    rdata <= final_win;
        A_LOCK_WIN: rdata <= lock_win;
        A_LOCK_TOL: rdata <= {drift_tol, lock_tol};
        A_LOCK_RUN: rdata <= {4'd0, lock_run};
        A_FLL:      rdata <= fll_time;
        A_SETTLE:   rdata <= settle_time;
        A_WAKE:     rdata <= wake_time;
        A_COUNT_LO: rdata <= last_count[7:0];
        A_COUNT_HI: rdata <= {4'd0, last_count[11:8]};
        default:    rdata <= '0;
      endcase

endmodule

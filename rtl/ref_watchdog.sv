//------------------------------------------------------------------------------
// ref_watchdog.sv   reference loss detector in the /64 domain
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ref_watchdog #(
  parameter int LIMIT = 16
) (
  input  logic d64,
  input  logic rst_n,
  input  logic ref_toggle,
  output logic ref_lost,
  output logic lost_event
);

  logic       toggle_sync;
  logic       toggle_last;
  logic       toggle_seen;
  logic [4:0] idle;

  //---- ref/4 toggle, two-flop synchroniser ----------------------------------
  sync_2ff toggle_sync_ff (
    .clk   (d64),
    .rst_n (rst_n),
    .d     (ref_toggle),
    .q     (toggle_sync)
  );

  assign toggle_seen = toggle_sync ^ toggle_last;

  //---- idle count ------------------------------------------------------------
  // lost_event flips once a loss, so the clk_ctrl side reads it as a level
  // whenever its clock comes back.
  always_ff @(posedge d64 or negedge rst_n)
    if (!rst_n) begin
      toggle_last <= 1'b0;
      idle        <= '0;
      ref_lost    <= 1'b0;
      lost_event  <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      if (toggle_seen) begin
        idle     <= '0;
        ref_lost <= 1'b0;
      end else if (idle == 5'(LIMIT - 1)) begin
        if (!ref_lost)
          lost_event <= ~lost_event;
        ref_lost <= 1'b1;
      end else begin
        idle <= idle + 1'b1;
      end
    end

endmodule

//------------------------------------------------------------------------------
// count_window.sv   /64 count windows and running difference
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module count_window #(
  parameter int WIDTH = 12
) (
  input  logic                    clk,
  input  logic                    rst_n,
  input  logic [WIDTH-1:0]        gray,
  input  logic                    run,
  input  logic [9:0]              length,
  output logic                    done,
  output logic [WIDTH-1:0]        count,
  output logic                    tracking,
  output logic signed [WIDTH-1:0] drift
);

  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] now;
  logic [WIDTH-1:0] first;
  logic [WIDTH-1:0] expected;
  logic [9:0]       remaining;
  logic [9:0]       last_cycle;

  //---- /64 count, two-flop synchroniser on Gray code ------------------------
  sync_2ff #(.WIDTH(WIDTH)) gray_sync_ff (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (gray),
    .q     (gray_sync)
  );

  always_comb begin
    binary[WIDTH-1] = gray_sync[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--)
      binary[i] = binary[i+1] ^ gray_sync[i];
  end

  assign last_cycle = (length == '0) ? '0 : length - 1'b1;

  //---- back-to-back windows --------------------------------------------------
  // The reference side of the difference advances two counts a clk_ctrl
  // cycle and is never restarted while run stays high.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      now       <= '0;
      first     <= '0;
      expected  <= '0;
      remaining <= '0;
      tracking  <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      now      <= binary;
      expected <= expected + 2'd2;
      done     <= 1'b0;
      if (!run) begin
        tracking <= 1'b0;
      end else if (!tracking) begin
        tracking  <= 1'b1;
        first     <= now;
        expected  <= now + 2'd2;
        remaining <= last_cycle;
      end else if (remaining == '0) begin
        done      <= 1'b1;
        count     <= now - first;
        first     <= now;
        remaining <= last_cycle;
      end else begin
        remaining <= remaining - 1'b1;
      end
    end

  assign drift = now - expected;

endmodule

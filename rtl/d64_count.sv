//------------------------------------------------------------------------------
// d64_count.sv   free-running Gray count of the /64 tap
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module d64_count #(
  parameter int WIDTH = 12
) (
  input  logic             d64,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next;

  assign next = count + 1'b1;

  // Gray code is registered so that one bit changes per edge, as the
  // clk_ctrl side samples it through plain two-flop synchronisers.
  always_ff @(posedge d64 or negedge rst_n)
    if (!rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule

//------------------------------------------------------------------------------
// tb_reset.sv   outputs after an asynchronous reset from X
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

  logic [18:0] din;
  logic [31:0] dout;
  int          unknown;

  ctrl_cosim dut (
    .din  (din),
    .dout (dout)
  );

  // Every register and every input starts at X and no clock edge is given:
  // rst_n alone must make all 32 outputs known.
  initial begin
    din = 'x;
    #10;
    din[1] = 1'b0;
    #10;
    unknown = 0;
    for (int i = 0; i < 32; i++)
      if ($isunknown(dout[i])) begin
        unknown++;
        $display("unknown output dout[%0d]", i);
      end
    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule

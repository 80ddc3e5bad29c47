//------------------------------------------------------------------------------
// ctrl_cosim.sv   sumloc_ctrl on two vectors for d_cosim
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module ctrl_cosim (
  input  logic [18:0] din,
  output logic [31:0] dout
);

  sumloc_ctrl ctrl (
    .clk_ctrl (din[0]),
    .rst_n    (din[1]),
    .d64      (din[2]),
    .win_lo   (din[3]),
    .win_hi   (din[4]),
    .standby  (din[5]),
    .we       (din[6]),
    .addr     (din[10:7]),
    .wdata    (din[18:11]),
    .band     (dout[4:0]),
    .en_ref   (dout[5]),
    .en_vco   (dout[6]),
    .en_sspd  (dout[7]),
    .en_pump  (dout[8]),
    .en_fll   (dout[9]),
    .en_div   (dout[10]),
    .en_lpf   (dout[11]),
    .en_clk   (dout[12]),
    .hold     (dout[13]),
    .preset0  (dout[14]),
    .preset1  (dout[15]),
    .rst_div  (dout[16]),
    .lock     (dout[17]),
    .cal_fail (dout[18]),
    .ref_lost (dout[19]),
    .rdata    (dout[27:20]),
    .state    (dout[31:28])
  );

endmodule

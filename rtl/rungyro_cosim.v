// d_cosim wrapper of rungyro_logic: one input vector, one output vector.
// vlnggen reorders ports, so the vectors carry a fixed layout instead. This
// file is SystemVerilog; it is named .v because vlnggen names its library
// after the first .v source.
module rungyro_cosim (
  input  logic [16:0] din,
  output logic [31:0] dout
);

  rungyro_logic u_logic (
    .ref_clk (din[16]),
    .rst_n   (din[15]),
    .fb_clk  (din[14]),
    .wide    (din[13]),
    .wr      (din[12]),
    .addr    (din[11:8]),
    .wdata   (din[7:0]),
    .band    (dout[31:28]),
    .trim    (dout[27:23]),
    .m       (dout[22:19]),
    .icode   (dout[18:15]),
    .hold    (dout[14]),
    .en      (dout[13]),
    .pd      (dout[12]),
    .fast    (dout[11]),
    .lock    (dout[10]),
    .cal_done(dout[9]),
    .cal_fail(dout[8]),
    .rdata   (dout[7:0])
  );

endmodule

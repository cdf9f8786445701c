// misfold_cal_cosim: d_cosim wrapper of misfold_cal for ngspice + Verilator.
//
// `ngspice vlnggen` lists the ports of the top module in its own order, so
// the wrapper has exactly one input vector and one output vector.
// d_cosim maps the FIRST node of each bracketed list to the vector's MSB:
//
//   din  = {cmp, en, rst_n, clk}                  instance: [cmp en rst_n clk]
//   dout = {done, cmpen, sgn, mag[5:0]}            instance:
//          [done cmpen sgn m5 m4 m3 m2 m1 m0]
//
// bit:   din[3] cmp   din[2] en   din[1] rst_n   din[0] clk
//        dout[8] done dout[7] cmpen dout[6] sgn  dout[5:0] mag[5:0]

module misfold_cal_cosim (
    input  logic [3:0] din,
    output logic [8:0] dout
);

  logic       sgn, cmpen, done;
  logic [5:0] mag;

  misfold_cal u_cal (
      .clk  (din[0]),
      .rst_n(din[1]),
      .en   (din[2]),
      .cmp  (din[3]),
      .sgn  (sgn),
      .mag  (mag),
      .cmpen(cmpen),
      .done (done)
  );

  assign dout = {done, cmpen, sgn, mag};

endmodule

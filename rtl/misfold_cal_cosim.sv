// misfold_cal_cosim: d_cosim wrapper of misfold_cal

// vlnggen lists the top module's ports in its own order, so the wrapper has exactly one
// input vector and one output vector. d_cosim maps the first node of each bracketed
// list in the deck to the vector's MSB.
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

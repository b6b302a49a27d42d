// ngspice d_cosim wrapper of cerslope_ctrl with one input and one output vector

module cerslope_cosim (
  input  logic [2:0]  din,
  output logic [13:0] dout
);

  logic       sample, reset, charge, bypass, over, valid;
  logic [7:0] code;

  cerslope_ctrl ctrl (
    .clk    (din[0]),
    .rst_n  (din[1]),
    .comp   (din[2]),
    .sample (sample),
    .reset  (reset),
    .charge (charge),
    .bypass (bypass),
    .code   (code),
    .over   (over),
    .valid  (valid)
  );

  assign dout = {code, over, valid, bypass, charge, reset, sample};

endmodule

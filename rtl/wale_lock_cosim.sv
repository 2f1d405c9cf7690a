// Lock detector with one input and one output vector for ngspice's d_cosim.
module wale_lock_cosim (
  input  logic [2:0] in,   // {wide, rst_n, ref_clk}
  output logic [0:0] out   // {lock}
);

  wale_lock detector (
    .ref_clk (in[0]),
    .rst_n   (in[1]),
    .wide    (in[2]),
    .lock    (out[0])
  );

endmodule

// Control wrapper for d_cosim

// vlnggen reorders the ports of the top module, so the control is seen
// through one input vector and one output vector. Bit order follows the
// subcircuit ports, first port in the most significant bit.
module control_cosim (
  input  logic [3:0]  in_vector,
  output logic [15:0] out_vector
);

  control logic_core (
    .clk    (in_vector[3]),
    .rst_n  (in_vector[2]),
    .cmp_hi (in_vector[1]),
    .cmp_lo (in_vector[0]),
    .phi1   (out_vector[15]),
    .phi1e  (out_vector[14]),
    .phi2   (out_vector[13]),
    .phir   (out_vector[12]),
    .strobe (out_vector[11]),
    .shx    (out_vector[10]),
    .shz    (out_vector[9]),
    .init   (out_vector[8]),
    .d_x    (out_vector[7]),
    .d_z    (out_vector[6]),
    .nphi1  (out_vector[5]),
    .nphi1e (out_vector[4]),
    .nphi2  (out_vector[3]),
    .nphir  (out_vector[2]),
    .nstrobe(out_vector[1]),
    .retime_enable(out_vector[0])
  );

endmodule

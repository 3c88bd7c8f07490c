// Control wrapper for d_cosim

// vlnggen reorders the ports of the top module, so the control is seen
// through one input vector and one output vector. Bit order follows the
// subcircuit ports, first port in the most significant bit.
module control_cosim (
  input  logic [3:0]  in_vector,
  output logic [14:0] out_vector
);

  control logic_core (
    .clk    (in_vector[3]),
    .rst_n  (in_vector[2]),
    .cmp_hi (in_vector[1]),
    .cmp_lo (in_vector[0]),
    .phi1   (out_vector[14]),
    .phi1e  (out_vector[13]),
    .phi2   (out_vector[12]),
    .phir   (out_vector[11]),
    .strobe (out_vector[10]),
    .shx    (out_vector[9]),
    .shz    (out_vector[8]),
    .init   (out_vector[7]),
    .d_x    (out_vector[6]),
    .d_z    (out_vector[5]),
    .nphi1  (out_vector[4]),
    .nphi1e (out_vector[3]),
    .nphi2  (out_vector[2]),
    .nphir  (out_vector[1]),
    .nstrobe(out_vector[0])
  );

endmodule

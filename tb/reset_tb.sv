// Control reset test

`timescale 1ps / 100fs

module reset_tb;

  localparam realtime PERIOD = 3125.0;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp_hi = 1'b0;
  logic cmp_lo = 1'b0;
  logic phi1, phi1e, phi2, phir, strobe, shx, shz, init, d_x, d_z;
  logic nphi1, nphi1e, nphi2, nphir, nstrobe;
  logic retime_enable;

  control dut (.*);

  always #(PERIOD / 2.0) clk = ~clk;

  // Count output bits that are x or z
  function automatic int unknowns();
    logic [15:0] outputs;
    outputs = {phi1, phi1e, phi2, phir, strobe, shx, shz, init, d_x, d_z,
               nphi1, nphi1e, nphi2, nphir, nstrobe, retime_enable};
    unknowns = 0;
    foreach (outputs[i])
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
  endfunction

  int in_reset;
  int after_release;

  initial begin
    $display("reset: rst_n low for 4 periods");
    #(4.0 * PERIOD);
    in_reset = unknowns();
    $display("reset: %0d unknown outputs in reset", in_reset);

    rst_n = 1'b1;
    #(PERIOD / 4.0);
    after_release = unknowns();
    $display("reset: %0d unknown outputs after release", after_release);

    // Check again after a whole conversion
    #(20.0 * PERIOD);
    after_release += unknowns();
    $display("reset_unknowns = %0d", in_reset + after_release);
    $finish(0);
  end

endmodule

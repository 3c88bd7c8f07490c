// Control logic testbench

`timescale 1ps / 100fs

module control_tb;

  localparam realtime PERIOD = 3125.0;
  localparam realtime HALF = PERIOD / 2.0;
  localparam realtime COMPARATOR_DELAY = 200.0;
  localparam int CONVERSIONS = 8;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic cmp_hi = 1'b0;
  logic cmp_lo = 1'b0;
  logic phi1, phi1e, phi2, phir, strobe, shx, shz, init, d_x, d_z;
  logic nphi1, nphi1e, nphi2, nphir, nstrobe;
  logic retime_enable;

  int failures = 0;
  int checks = 0;
  bit released = 1'b0;

  control dut (.*);

  // Comparator decisions per conversion: {cmp_hi, cmp_lo}
  logic [1:0] pattern [CONVERSIONS] = '{2'b10, 2'b01, 2'b00, 2'b10, 2'b10, 2'b01, 2'b11, 2'b00};

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.1f ps: %s", $realtime, what);
    end
  endtask

  // Edge checks stop before the reset in mid-conversion, which cuts phases short
  bit timing_checks = 1'b1;
  task automatic check_timing(input bit ok, input string what);
    if (timing_checks) check(ok, what);
  endtask

  always #(HALF) clk = ~clk;

  // Model the comparator pair, which decides at the strobe rise and
  // holds its latch until the next strobe
  int strobe_count = 0;
  always @(posedge strobe) begin
    #(COMPARATOR_DELAY);
    {cmp_hi, cmp_lo} = pattern[strobe_count % CONVERSIONS];
    strobe_count++;
  end

  // Record edge times
  realtime phi1e_fall = -1.0e9, phi1e_rise = -1.0e9;
  realtime window_rise = -1.0e9, window_fall = -1.0e9, nphi1e_fall = -1.0e9;
  logic window;
  assign window = shx | shz;

  always @(negedge phi1e) phi1e_fall = $realtime;
  always @(posedge phi1e) phi1e_rise = $realtime;
  always @(negedge nphi1e) nphi1e_fall = $realtime;
  always @(posedge window) window_rise = $realtime;
  always @(negedge window) window_fall = $realtime;

  // Check that no two phases sharing a node overlap
  always @(phi1e or phir or phi2 or phi1 or nphi1e or nphir or nphi2 or nphi1) begin
    #0;
    if (phi1e && phir) check_timing(0, "phi1e overlaps phir");
    if (phir && phi2) check_timing(0, "phir overlaps phi2");
    if (phi2 && phi1) check_timing(0, "phi2 overlaps phi1");
    if (nphi1e && nphir) check_timing(0, "nphi1e overlaps nphir");
    if (nphir && nphi2) check_timing(0, "nphir overlaps nphi2");
    if (nphi2 && nphi1) check_timing(0, "nphi2 overlaps nphi1");
  end

  // Check that D moves only after the sampling instant and never inside the window
  always @(d_x or d_z) begin
    #0;
    if (released) begin
      check_timing(!phi1e && $realtime - phi1e_fall >= 1000.0,
                   $sformatf("D moved %0.0f ps after the sampling instant", $realtime - phi1e_fall));
      check_timing(!(window && $realtime > window_rise), "D moved inside the window");
    end
  end

  // Check the window against the decision and its width
  int windows = 0;
  always @(posedge window) begin
    windows++;
    #0;
    check_timing(d_x == (cmp_hi && !cmp_lo) && d_z == (cmp_lo && !cmp_hi),
                 "window opened before the decision was latched");
    check_timing(shx == d_x && shz == d_z, "window does not follow the decision");
    @(negedge window);
    check_timing($realtime - window_rise == 2.0 * PERIOD,
                 $sformatf("window is %0.1f ps wide", $realtime - window_rise));
  end

  // Check that the retiming clock runs at both retimed window edges and
  // stops for at least ten of the sixteen falling edges of a conversion
  always @(window) begin
    #(HALF);
    check_timing(retime_enable, "retiming clock stopped at a retimed window edge");
  end

  int retimed_edges = 0;
  always @(negedge clk) if (released && retime_enable) retimed_edges++;
  always @(posedge phi1e) begin
    if (init == 1'b0 && retimed_edges > 0)
      check_timing(retimed_edges <= 6, $sformatf("retiming clocked on %0d edges of a conversion", retimed_edges));
    retimed_edges = 0;
  end

  // Retimed window ends half a period later than the control's window
  always @(negedge nphi1e) begin
    if (window_fall > 0.0)
      check_timing(nphi1e_fall - (window_fall + HALF) >= 4.0 * PERIOD,
            $sformatf("next sampling %0.1f ps after the window", nphi1e_fall - window_fall - HALF));
  end

  // Compare the decision with the comparators one period after E8
  int decisions = 0;
  always @(posedge strobe) begin
    logic hi, lo;
    @(negedge strobe);
    #(HALF);
    hi = cmp_hi;
    lo = cmp_lo;
    decisions++;
    check_timing(d_x == (hi && !lo) && d_z == (lo && !hi),
          $sformatf("decision d_x=%b d_z=%b for cmp_hi=%b cmp_lo=%b", d_x, d_z, hi, lo));
  end

  // Compare the next stage's phases with this stage's, 8 periods earlier
  localparam int SLOTS = 32;
  logic [4:0] history [SLOTS];
  int slot = 0;
  initial begin
    for (int i = 0; i < SLOTS; i++) history[i] = '0;
    #(PERIOD / 4.0);
    forever begin
      logic [4:0] now_phases, next_phases;
      now_phases = {phi1, phi1e, phi2, phir, strobe};
      next_phases = {nphi1, nphi1e, nphi2, nphir, nstrobe};
      check_timing(next_phases == history[(slot + SLOTS - 16) % SLOTS],
            $sformatf("next phases %b, expected %b", next_phases, history[(slot + SLOTS - 16) % SLOTS]));
      history[slot] = now_phases;
      slot = (slot + 1) % SLOTS;
      #(HALF);
    end
  end

  // Check phase lengths against the conversion frame
  always @(negedge phi1e) check_timing($realtime - phi1e_rise == 7.0 * PERIOD, "phi1e is not 7 periods");
  realtime mark;
  always @(posedge phi2) begin
    check_timing($realtime - phi1e_fall == 1.5 * PERIOD, "phi2 does not open at E8.5");
    mark = $realtime;
    @(negedge phi2);
    check_timing($realtime - mark == 7.0 * PERIOD, "phi2 is not 7 periods");
  end
  always @(posedge phir) check_timing($realtime - phi1e_fall == 0.5 * PERIOD, "phir does not open at E7.5");
  always @(negedge phir) check_timing($realtime - phi1e_fall == 1.0 * PERIOD, "phir does not close at E8");
  always @(posedge strobe) check_timing($realtime == phi1e_fall, "strobe does not open at E7");

  // Run reset, then the conversions
  initial begin
    $display("logic: reset held for 5 periods");
    #(5.0 * PERIOD + 100.0);
    check({phi1, phi1e, phi2, phir, strobe, shx, shz, d_x, d_z, retime_enable} == '0, "phases active in reset");
    check(init == 1'b1, "init low in reset");
    rst_n = 1'b1;
    released = 1'b1;

    @(posedge phi1);
    $display("logic: first conversion starts at %0.1f ps", $realtime);
    check(init == 1'b1, "init low in the first conversion");
    #(HALF);
    check({phi1e, phi2, phir, strobe} == '0, "unity gain or amplification during init");
    @(posedge phi1e);
    #(1.0);
    check(init == 1'b0, "init still high after the first conversion");

    for (int conversion = 1; conversion <= CONVERSIONS; conversion++) begin
      @(posedge phi1e);
      $display("logic: conversion %0d, %0d checks, %0d failures", conversion, checks, failures);
    end

    check(windows >= 3, $sformatf("only %0d windows seen", windows));
    check(decisions >= CONVERSIONS, $sformatf("only %0d decisions seen", decisions));

    // Reset in mid-conversion must stop every phase
    #(3.3 * PERIOD);
    timing_checks = 1'b0;
    rst_n = 1'b0;
    #(100.0);
    check({phi1, phi1e, phi2, phir, strobe, shx, shz, nphi1, nphi1e, nphi2, nphir, nstrobe, retime_enable} == '0,
          "phases active after reset in mid-conversion");
    check(init == 1'b1, "init low after reset in mid-conversion");

    $display("logic: %0d checks done", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule

// Quoshift conversion control

module control (
  input  logic clk,
  input  logic rst_n,
  input  logic cmp_hi,
  input  logic cmp_lo,
  output logic phi1,
  output logic phi1e,
  output logic phi2,
  output logic phir,
  output logic strobe,
  output logic shx,
  output logic shz,
  output logic init,
  output logic d_x,
  output logic d_z,
  output logic nphi1,
  output logic nphi1e,
  output logic nphi2,
  output logic nphir,
  output logic nstrobe,
  output logic retime_enable
);

  localparam logic [3:0] LAST_TRACK = 4'd6;
  localparam logic [3:0] SAMPLE = 4'd7;
  localparam logic [3:0] DECIDE = 4'd8;
  localparam logic [3:0] WINDOW_LAST = 4'd9;
  localparam logic [3:0] RETIME_LAST = 4'd11;
  localparam logic [3:0] AMPLIFY_LAST = 4'd14;
  localparam logic [3:0] FRAME_LAST = 4'd15;

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [3:0] count;
  logic [3:0] count_next;
  logic       running;
  logic       decide_x;
  logic       decide_z;
  logic       phir_late;
  logic       nphir_late;
  logic       init_next;
  logic       init_before;

  // Release reset on a rising edge
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  assign count_next = count + 4'd1;
  assign init_next = init & ~(running & count == FRAME_LAST);
  assign decide_x = cmp_hi & ~cmp_lo;
  assign decide_z = cmp_lo & ~cmp_hi;

  // Count periods from E0, the first edge after release
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count   <= FRAME_LAST;
      running <= 1'b0;
    end else begin
      count   <= count_next;
      running <= 1'b1;
    end

  // Decode phases on rising edges
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phi1    <= 1'b0;
      phi1e   <= 1'b0;
      strobe  <= 1'b0;
      nphi1   <= 1'b0;
      nphi1e  <= 1'b0;
      nstrobe <= 1'b0;
    end else begin
      phi1    <= count_next <= LAST_TRACK;
      phi1e   <= count_next <= LAST_TRACK && !init_next;
      strobe  <= count_next == SAMPLE && !init_next;
      nphi1   <= count_next >= DECIDE && count_next <= AMPLIFY_LAST;
      nphi1e  <= count_next >= DECIDE && count_next <= AMPLIFY_LAST && !init_next;
      nstrobe <= count_next == FRAME_LAST && !init_next;
    end

  // Latch the decision at E8
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d_x <= 1'b0;
      d_z <= 1'b0;
    end else if (count_next == DECIDE) begin
      d_x <= decide_x;
      d_z <= decide_z;
    end

  // Open the shift window from E8 to E10
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      shx <= 1'b0;
      shz <= 1'b0;
    end else begin
      shx <= !init && ((count_next == DECIDE && decide_x) || (count_next == WINDOW_LAST && d_x));
      shz <= !init && ((count_next == DECIDE && decide_z) || (count_next == WINDOW_LAST && d_z));
    end

  // Enable the window retiming from E7 to E12
  // Outside this span the drivers stop the retiming clock and hold its
  // flip-flops in reset. The enable moves just after a rising edge, while
  // the high clock holds the drivers' clock gate shut.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) retime_enable <= 1'b0;
    else          retime_enable <= !init_next && count_next >= SAMPLE && count_next <= RETIME_LAST;

  // Hold init through the first conversion. The unity-gain, amplification
  // and reset phases stay off meanwhile, so that the OTA inputs can be held
  // at vcm and the CMFB capacitors preset without the OTA fighting the ties.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                          init <= 1'b1;
    else if (running && count == FRAME_LAST) init <= 1'b0;

  // Remember an init conversion for the next stage's late phases
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                 init_before <= 1'b1;
    else if (count == FRAME_LAST) init_before <= init;

  // Decode half-period edges on falling edges
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      phi2       <= 1'b0;
      phir_late  <= 1'b0;
      nphi2      <= 1'b0;
      nphir_late <= 1'b0;
    end else begin
      phi2       <= count >= DECIDE && count <= AMPLIFY_LAST && !init;
      phir_late  <= count == SAMPLE && !init;
      nphi2      <= count <= LAST_TRACK && !init_before;
      nphir_late <= count == FRAME_LAST;
    end

  // phir runs from E7.5 to E8. Only one input of each AND moves at a
  // time, so the output cannot glitch.
  assign phir  = phir_late & strobe;
  assign nphir = nphir_late & nstrobe;

endmodule

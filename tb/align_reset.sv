// ==============================================================================
// align_reset.sv : power-down and wake-up test of the correction logic
// ==============================================================================
`timescale 1ns / 1ps

module align_reset;

  localparam real PERIOD = 200.0;
  localparam int  WAKE_EDGES = 2 + 32 + 4;    // synchroniser, wake-up count and latency, rising edges
  localparam int  SEED = 29;

  logic       clk = 1'b0;
  logic       pd;
  logic [5:0] dh, dl;
  logic [2:0] flash;
  logic [7:0] code;
  logic       valid;

  align dut (.clk, .pd, .dh, .dl, .flash, .code, .valid);

  // rising edges at PERIOD / 2 + k PERIOD
  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Digits, known and moving, as the decision latches give them
  // ----------------------------------------------------------------------------
  int state = SEED;

  always @(clk) begin
    #15;
    dh    = 6'($random(state));
    dl    = dh | 6'($random(state));
    flash = 3'($random(state));
  end

  // ----------------------------------------------------------------------------
  // Output monitor
  // ----------------------------------------------------------------------------
  // Outputs are judged every nanosecond once pd has first been asserted. Before that the
  // registers have seen no reset, as at a supply ramp, and are unknown.
  int  unknown_bits  = 0;
  int  reset_errors  = 0;
  real asserted_at   = -1.0;
  bit  monitoring    = 1'b0;

  always #1 begin
    if (monitoring) begin
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (code[bit_index] !== 1'b0 && code[bit_index] !== 1'b1) unknown_bits++;
      if (valid !== 1'b0 && valid !== 1'b1) unknown_bits++;
      if (pd === 1'b1 && $realtime >= asserted_at + 1.0 && (code !== 8'd0 || valid !== 1'b0))
        reset_errors++;
    end
  end

  // ----------------------------------------------------------------------------
  // Releases
  // ----------------------------------------------------------------------------
  // Release instants against a rising edge: around the falling edge before it, mid-phase, and
  // around the rising edge itself. A release at an edge's own instant takes effect after that
  // edge: pd is changed in the non-blocking region, as a pin driven from outside.
  localparam int RELEASES = 8;
  real offsets [RELEASES] = '{-101.0, -100.0, -99.0, -50.0, -1.0, 0.0, 1.0, 50.0};

  int  wake_errors = 0;
  real released_at, risen_at;

  function automatic int edges_between(real after, real upto);
    int count = 0;
    for (real edge_time = PERIOD / 2; edge_time <= upto; edge_time += PERIOD)
      if (edge_time > after) count++;
    return count;
  endfunction

  initial begin
    pd = 1'bx;
    #1 pd = 1'b1;
    asserted_at = $realtime;
    monitoring = 1'b1;

    for (int release_index = 0; release_index < RELEASES; release_index++) begin
      // assert at an odd phase, hold three cycles, then release at the chosen offset
      if (release_index > 0) begin
        #(37.0 + 23.0 * release_index);
        pd <= 1'b1;
        asserted_at = $realtime;
        #(3 * PERIOD);
      end
      @(posedge clk);
      #(2 * PERIOD + offsets[release_index]) pd <= 1'b0;
      released_at = $realtime;

      fork
        begin
          @(posedge valid);
          risen_at = $realtime;
        end
        begin
          #((WAKE_EDGES + 5) * PERIOD);
          risen_at = -1.0;
        end
      join_any
      disable fork;

      if (risen_at < 0) begin
        wake_errors++;
        $display("release at %0.3f ns: valid did not rise", released_at);
      end else if (edges_between(released_at, risen_at) != WAKE_EDGES) begin
        wake_errors++;
        $display("release at %0.3f ns: valid rose at rising edge %0d, not %0d", released_at,
                 edges_between(released_at, risen_at), WAKE_EDGES);
      end
      #(4 * PERIOD);
    end

    $display("releases = %0d", RELEASES);
    $display("reset_errors = %0d", reset_errors);
    $display("wake_errors = %0d", wake_errors);
    $display("unknown_outputs = %0d", unknown_bits);
    $finish;
  end

endmodule

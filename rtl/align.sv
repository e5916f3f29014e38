// ==============================================================================
// align.sv : digit alignment, correction and output register
// ==============================================================================
`timescale 1ns / 1ps

module align #(
    parameter int WAKE_CYCLES = 32,
    parameter int LATENCY     = 4,
    parameter int SYNC_DEPTH  = 2
) (
    input  logic       clk,
    input  logic       pd,
    input  logic [5:0] dh,     // stage i high comparator in dh[i-1]
    input  logic [5:0] dl,     // stage i low comparator in dl[i-1]
    input  logic [2:0] flash,  // flash thermometer: [0] top (fhi), [1] middle (fmid), [2] bottom (flo)
    output logic [7:0] code,
    output logic       valid
);

  // ----------------------------------------------------------------------------
  // Reset synchronisers, one per clock edge
  // ----------------------------------------------------------------------------
  // pd is asynchronous to clk. It resets at once, and its release reaches each edge domain
  // through SYNC_DEPTH flops of that edge, so every register of a domain leaves reset on the
  // same edge and the release meets recovery and removal.
  logic [SYNC_DEPTH-1:0] sync_rise, sync_fall;
  logic                  reset_rise, reset_fall;

  always_ff @(posedge clk or posedge pd) begin
    if (pd)
      sync_rise <= '1;
    else
      sync_rise <= {sync_rise[SYNC_DEPTH-2:0], 1'b0};
  end

  always_ff @(negedge clk or posedge pd) begin
    if (pd)
      sync_fall <= '1;
    else
      sync_fall <= {sync_fall[SYNC_DEPTH-2:0], 1'b0};
  end

  assign reset_rise = sync_rise[SYNC_DEPTH-1];
  assign reset_fall = sync_fall[SYNC_DEPTH-1];

  // ----------------------------------------------------------------------------
  // Odd stages and flash, rising edge
  // ----------------------------------------------------------------------------
  logic [1:0] digit1, digit1_d1, digit1_d2;
  logic [1:0] digit3, digit3_d1;
  logic [1:0] digit5;

  always_ff @(posedge clk or posedge reset_rise) begin
    if (reset_rise) begin
      digit1    <= 2'd1;
      digit1_d1 <= 2'd1;
      digit1_d2 <= 2'd1;
      digit3    <= 2'd1;
      digit3_d1 <= 2'd1;
      digit5    <= 2'd1;
    end else begin
      digit1    <= 2'(dh[0]) + 2'(dl[0]);
      digit1_d1 <= digit1;
      digit1_d2 <= digit1_d1;
      digit3    <= 2'(dh[2]) + 2'(dl[2]);
      digit3_d1 <= digit3;
      digit5    <= 2'(dh[4]) + 2'(dl[4]);
    end
  end

  // ----------------------------------------------------------------------------
  // Even stages, falling edge
  // ----------------------------------------------------------------------------
  // Even digits are latched at the end of p2, next to the rising edge, so they
  // are taken on the falling edge, half a period away from their change.
  logic [1:0] digit2, digit2_d1, digit2_d2;
  logic [1:0] digit4, digit4_d1;
  logic [1:0] digit6;

  always_ff @(negedge clk or posedge reset_fall) begin
    if (reset_fall) begin
      digit2    <= 2'd1;
      digit2_d1 <= 2'd1;
      digit2_d2 <= 2'd1;
      digit4    <= 2'd1;
      digit4_d1 <= 2'd1;
      digit6    <= 2'd1;
    end else begin
      digit2    <= 2'(dh[1]) + 2'(dl[1]);
      digit2_d1 <= digit2;
      digit2_d2 <= digit2_d1;
      digit4    <= 2'(dh[3]) + 2'(dl[3]);
      digit4_d1 <= digit4;
      digit6    <= 2'(dh[5]) + 2'(dl[5]);
    end
  end

  // ----------------------------------------------------------------------------
  // Correction
  // ----------------------------------------------------------------------------
  logic [1:0]        flash_code;
  logic signed [9:0] sum;

  assign flash_code = 2'(flash[0]) + 2'(flash[1]) + 2'(flash[2]);

  assign sum = 10'sd126
             + 10'sd64 * ($signed({8'd0, digit1_d2}) - 10'sd1)
             + 10'sd32 * ($signed({8'd0, digit2_d2}) - 10'sd1)
             + 10'sd16 * ($signed({8'd0, digit3_d1}) - 10'sd1)
             + 10'sd8  * ($signed({8'd0, digit4_d1}) - 10'sd1)
             + 10'sd4  * ($signed({8'd0, digit5})    - 10'sd1)
             + 10'sd2  * ($signed({8'd0, digit6})    - 10'sd1)
             + $signed({8'd0, flash_code});

  // ----------------------------------------------------------------------------
  // Output register and wake-up count
  // ----------------------------------------------------------------------------
  localparam int WAKE = WAKE_CYCLES + LATENCY;

  logic [$clog2(WAKE+1)-1:0] wake;

  always_ff @(posedge clk or posedge reset_rise) begin
    if (reset_rise) begin
      code  <= 8'd0;
      valid <= 1'b0;
      wake  <= '0;
    end else begin
      if (sum < 0)
        code <= 8'd0;
      else if (sum > 255)
        code <= 8'd255;
      else
        code <= sum[7:0];
      if (wake != WAKE[$bits(wake)-1:0])
        wake <= wake + 1'b1;
      valid <= (wake == WAKE[$bits(wake)-1:0] - 1'b1) || valid;
    end
  end

endmodule

// dash-steer front end
`timescale 1ns / 1ps

module front_end (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic [9:0]  code,
  input  logic        cal_busy,
  output logic [14:0] seg,
  output logic [3:0]  bin,
  output logic [1:0]  sub,
  output logic        sleep,
  output logic        hold,
  output logic        ready
);

  // Combine the asynchronous clears
  // Every flop clears on pd or rst_n without a clock, so a pd pulse of any
  // width parks the bias and restarts the release chain and the count.
  logic clear_n;
  assign clear_n = rst_n & ~pd;

  // Register the code
  logic [9:0] code_q;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) code_q <= '0;
    else          code_q <= code;

  // Clock a one through the release chain
  logic awake_meta, awake;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      awake_meta <= 1'b0;
      awake      <= 1'b0;
    end else begin
      awake_meta <= 1'b1;
      awake      <= awake_meta;
    end

  assign sleep = ~awake;

  // Count the wake-up edges
  // Bit 5 sets on the 32nd edge after awake rises and stops the count.
  logic [5:0] count;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n)              count <= '0;
    else if (awake && !ready)  count <= count + 6'd1;

  assign ready = count[5];

  // Hold the vcas charge path for the first half of the count
  // It is released 16 edges before the lines, so that vcas and vbias settle from
  // its release before the lines carry the code.
  assign hold = ~(count[5] | count[4]);

  // Decode the upper nibble
  logic [14:0] seg_next;
  for (genvar k = 0; k < 15; k++) begin : decoder
    assign seg_next[k] = code_q[9:6] > k;
  end

  // Register the steering lines
  // Every line stays on the dump side while the calibration engine runs.
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      seg <= '0;
      bin <= '0;
      sub <= '0;
    end else if (ready && !cal_busy) begin
      seg <= seg_next;
      bin <= code_q[5:2];
      sub <= code_q[1:0];
    end else begin
      seg <= '0;
      bin <= '0;
      sub <= '0;
    end

endmodule

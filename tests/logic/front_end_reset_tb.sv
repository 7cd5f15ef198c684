// Front-end reset test
`timescale 1ns / 1ps

module front_end_reset_tb;

  localparam int FirstLive   = 35;
  localparam int RandomCodes = 200;
  localparam int Seed        = 20240612;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        pd = 1'bx;
  logic [9:0]  code = 10'hxxx;
  logic        cal_busy = 1'bx;
  logic [14:0] seg;
  logic [3:0]  bin;
  logic [1:0]  sub;
  logic        sleep;
  logic        hold;
  logic        ready;

  front_end dut (.*);

  wire [23:0] outputs = {seg, bin, sub, sleep, hold, ready};

  string names[24];
  bit    unknown[24];
  bit    armed = 1'b0;
  int    samples = 0;
  int    seed = Seed;
  int    total;

  initial begin
    names[0] = "ready";
    names[1] = "hold";
    names[2] = "sleep";
    for (int j = 0; j < 2; j++) names[3 + j] = $sformatf("sub[%0d]", j);
    for (int j = 0; j < 4; j++) names[5 + j] = $sformatf("bin[%0d]", j);
    for (int k = 0; k < 15; k++) names[9 + k] = $sformatf("seg[%0d]", k);
  end

  // Note each output bit that is ever x or z
  // Bits are read one at a time because Icarus 13 misreads $isunknown on a
  // concatenation of nets.
  task automatic sample();
    samples++;
    for (int i = 0; i < 24; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        if (!unknown[i])
          $display("  %s unknown (%b) at %0.1f ns", names[i], outputs[i], $realtime);
        unknown[i] = 1'b1;
      end
  endtask

  always @(outputs) if (armed) #0 sample();
  always #1 if (armed) sample();

  // Clock that can be stopped or left floating
  bit clock_on = 1'b0;
  always #10 if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  task automatic drive(input logic [9:0] value);
    @(negedge clk);
    code = value;
  endtask

  initial begin
    // Assert the first reset with every other input unknown
    $display("front_end_reset_tb: first reset with pd, clk, code and cal_busy unknown");
    // The watch starts 1 ns after the fall of rst_n, once the clear has acted.
    #5 rst_n = 1'b0;
    #1 armed = 1'b1;
    #19 pd = 1'b0;
    cal_busy = 1'b0;
    clk = 1'b0;
    clock_on = 1'b1;
    repeat (4) @(posedge clk);

    // Release with the code still unknown for part of the count
    $display("front_end_reset_tb: release with the code unknown for 20 edges");
    @(negedge clk) rst_n = 1'b1;
    repeat (20) @(posedge clk);
    @(negedge clk) code = 10'h000;
    repeat (FirstLive) drive($random(seed));
    for (int count = 0; count < RandomCodes; count++) drive($random(seed));

    // Power down with the clock floating and the code unknown
    $display("front_end_reset_tb: pd with the clock and the code floating");
    @(negedge clk);
    clock_on = 1'b0;
    pd = 1'b1;
    #1 clk = 1'bx;
    code = 10'hxxx;
    #300 clk = 1'bz;
    #100 clk = 1'b0;
    pd = 1'b0;
    #50 clock_on = 1'b1;
    repeat (10) @(posedge clk);
    @(negedge clk) code = 10'h200;
    repeat (FirstLive + 5) drive($random(seed));

    // Pulse pd and rst_n
    $display("front_end_reset_tb: 10 ns pd pulse and rst_n pulsed during pd");
    @(posedge clk);
    #3 pd = 1'b1;
    code = 10'hxxx;
    #10 pd = 1'b0;
    repeat (5) @(posedge clk);
    @(negedge clk) code = 10'h1ff;
    repeat (FirstLive + 5) drive($random(seed));

    // Hold cal_busy high with the code unknown
    $display("front_end_reset_tb: cal_busy high with the code unknown");
    @(negedge clk) cal_busy = 1'b1;
    @(negedge clk) code = 10'hxxx;
    repeat (20) @(negedge clk);
    code = 10'h2aa;
    @(negedge clk) cal_busy = 1'b0;
    repeat (20) drive($random(seed));

    @(negedge clk) pd = 1'b1;
    repeat (2) @(negedge clk);
    rst_n = 1'b0;
    code = 10'hxxx;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    pd = 1'b0;
    code = 10'h3ff;
    repeat (FirstLive + 5) drive($random(seed));

    // Count the outputs that were ever unknown
    armed = 1'b0;
    clock_on = 1'b0;
    total = 0;
    for (int i = 0; i < 24; i++) total += unknown[i];
    $display("front_end_reset_tb: %0d samples since the first reset", samples);
    $display("%0d unknown outputs", total);
    $finish(0);
  end

  // Bound the run in simulated time
  initial begin
    #1ms;
    $display("front_end_reset_tb: simulation did not finish");
    $fatal(1);
  end

endmodule

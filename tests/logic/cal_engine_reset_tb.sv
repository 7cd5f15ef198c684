// Calibration-engine reset test
`timescale 1ns / 1ps

module cal_engine_reset_tb;

  localparam int Outputs   = 150;
  localparam int WakeEdges = 34;
  localparam int FullRun   = 3945;
  localparam int Seed      = 20240614;

  logic         clk = 1'bx;
  logic         rst_n = 1'bx;
  logic         pd = 1'bx;
  logic         ready = 1'bx;
  logic         cal = 1'bx;
  logic [4:0]   trim_sel = 5'bx;
  logic [5:0]   trim_wdata = 6'bx;
  logic         trim_we = 1'bx;
  logic         cmp_out = 1'bx;
  logic         cal_busy;
  logic         cal_valid;
  logic [5:0]   trim_rdata;
  logic [101:0] trim;
  logic [17:0]  park;
  logic [19:0]  cal_switch;
  logic         chop;
  logic         cmp_en;

  cal_engine dut (.*);

  wire [149:0] outputs = {cal_busy, cal_valid, trim_rdata, trim, park, cal_switch, chop, cmp_en};

  string names[Outputs];
  bit    unknown[Outputs];
  bit    armed = 1'b0;
  int    samples = 0;
  int    seed = Seed;
  int    total;

  initial begin
    names[0] = "cmp_en";
    names[1] = "chop";
    for (int k = 0; k < 20; k++)  names[2 + k]   = $sformatf("cal_switch[%0d]", k);
    for (int k = 0; k < 18; k++)  names[22 + k]  = $sformatf("park[%0d]", k);
    for (int k = 0; k < 102; k++) names[40 + k]  = $sformatf("trim[%0d]", k);
    for (int k = 0; k < 6; k++)   names[142 + k] = $sformatf("trim_rdata[%0d]", k);
    names[148] = "cal_valid";
    names[149] = "cal_busy";
  end

  // Note each output bit that is ever x or z
  // Bits are read one at a time because Icarus 13 misreads $isunknown on a
  // concatenation of nets.
  task automatic sample();
    samples++;
    for (int i = 0; i < Outputs; i++)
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

  // Decide at random while the comparator is enabled, and leave it unknown otherwise
  always @(negedge clk) cmp_out = cmp_en === 1'b1 ? 1'($random(seed)) : 1'bx;

  task automatic start_calibration(input int select);
    @(negedge clk);
    trim_sel = 5'(select);
    cal = 1'b1;
    repeat (4) @(negedge clk);
    cal = 1'b0;
  endtask

  task automatic wake_up();
    ready = 1'b0;
    repeat (WakeEdges) @(negedge clk);
    ready = 1'b1;
  endtask

  initial begin
    // Assert the first reset with every other input unknown
    // trim_rdata follows trim_sel without a clock, so trim_sel is known from the first
    // reset on. The watch starts 1 ns after the fall of rst_n, once the clear has acted.
    $display("cal_engine_reset_tb: first reset with clk, pd, ready, cal, the port and cmp_out unknown");
    #5 rst_n = 1'b0;
    trim_sel = 5'd0;
    #1 armed = 1'b1;
    #19 pd = 1'b0;
    trim_we = 1'b0;
    clk = 1'b0;
    clock_on = 1'b1;
    repeat (4) @(posedge clk);

    // Release with cal, the write data and the comparator still unknown
    // ready comes from the front end, which the same rst_n clears.
    $display("cal_engine_reset_tb: release with cal unknown for 20 edges");
    @(negedge clk) rst_n = 1'b1;
    ready = 1'b0;
    repeat (20) @(posedge clk);
    @(negedge clk) cal = 1'b0;
    wake_up();

    // Write and read the trims
    $display("cal_engine_reset_tb: trim port writes and reads");
    for (int count = 0; count < 60; count++) begin
      @(negedge clk);
      trim_sel   = 5'($random(seed));
      trim_wdata = 6'($random(seed));
      trim_we    = 1'($random(seed));
    end
    @(negedge clk) trim_we = 1'b0;
    trim_wdata = 6'bx;

    // Power down during a calibration with the clock and the inputs floating
    // The front end clears ready with pd and the system holds trim_we low, so only
    // the clock, cal, the write data and the comparator float.
    $display("cal_engine_reset_tb: pd during a calibration with the clock floating");
    start_calibration(0);
    repeat (600) @(negedge clk);
    clock_on = 1'b0;
    pd = 1'b1;
    ready = 1'b0;
    #1 clk = 1'bx;
    cal = 1'bx;
    #300 clk = 1'bz;
    #100 clk = 1'b0;
    pd = 1'b0;
    #50 clock_on = 1'b1;
    cal = 1'b0;
    wake_up();

    // Pulse pd and rst_n during calibrations
    $display("cal_engine_reset_tb: 10 ns pd pulse, rst_n during pd and rst_n during a calibration");
    start_calibration(2);
    repeat (300) @(negedge clk);
    #3 pd = 1'b1;
    #10 pd = 1'b0;
    wake_up();
    start_calibration(9);
    repeat (300) @(negedge clk);
    pd = 1'b1;
    ready = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    pd = 1'b0;
    wake_up();
    start_calibration(0);
    repeat (700) @(negedge clk);
    #5 rst_n = 1'b0;
    #10 rst_n = 1'b1;
    wake_up();

    // Run a whole calibration to its end
    $display("cal_engine_reset_tb: a whole calibration");
    start_calibration(0);
    repeat (FullRun + 10) @(negedge clk);

    // Count the outputs that were ever unknown
    armed = 1'b0;
    clock_on = 1'b0;
    total = 0;
    for (int i = 0; i < Outputs; i++) total += unknown[i];
    $display("cal_engine_reset_tb: %0d samples since the first reset", samples);
    $display("%0d unknown outputs", total);
    $finish(0);
  end

  // Bound the run in simulated time
  initial begin
    #2ms;
    $display("cal_engine_reset_tb: simulation did not finish");
    $fatal(1);
  end

endmodule

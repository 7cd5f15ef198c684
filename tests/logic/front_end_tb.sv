// Front-end testbench
`timescale 1ns / 1ps

module front_end_tb;

  localparam int WakeEdges   = 2;
  localparam int HoldEdges   = 32;
  localparam int FirstLive   = WakeEdges + HoldEdges + 1;
  localparam int RandomCodes = 500;
  localparam int Seed        = 20240611;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic [7:0]  code = 8'hxx;
  logic [14:0] seg;
  logic [3:0]  bin;
  logic        sleep;

  front_end dut (.*);

  // Join the outputs on one wire
  // Icarus 13 returns 1 from $isunknown on a concatenation of nets, even when
  // every bit is known, so the check reads this wire instead.
  wire [19:0] outputs = {seg, bin, sleep};

  int passed = 0;
  int failed = 0;
  int case_failed;
  int unknown_events = 0;
  bit watch_unknown = 1'b0;
  int seed = Seed;

  // Gated 50 MHz clock
  bit clock_on = 1'b0;
  always #10 clk = clock_on ? ~clk : 1'b0;

  // Reference model
  // Counts rising edges since pd and rst_n were last released and keeps the
  // codes of the last two edges.
  int         edges = 0;
  logic [7:0] sampled, older;
  wire        clear = pd || !rst_n;

  always @(posedge clk or posedge clear)
    if (clear) edges <= 0;
    else begin
      if (edges < 1000) edges <= edges + 1;
      older   <= sampled;
      sampled <= code;
    end

  function automatic logic [18:0] decode(input logic [7:0] value);
    logic [14:0] thermometer = 15'h7fff >> (15 - value[7:4]);
    return {thermometer, value[3:0]};
  endfunction

  function automatic logic [18:0] model_lines();
    return edges >= FirstLive ? decode(older) : '0;
  endfunction

  // Result bookkeeping
  task automatic record(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      case_failed++;
      if (failed <= 25)
        $display("  FAIL at %0.1f ns, %s: sleep %b, seg %b, bin %b", $realtime, what, sleep, seg,
                 bin);
    end
  endtask

  task automatic check_model(input string what);
    record(sleep === (edges < WakeEdges) && outputs[19:1] === model_lines(),
           $sformatf("%s (model: edge %0d, sleep %b, lines %b)", what, edges,
                     edges < WakeEdges, model_lines()));
  endtask

  task automatic check_state(input string what, input logic sleep_expected,
                             input logic [18:0] lines_expected);
    record(sleep === sleep_expected && outputs[19:1] === lines_expected,
           $sformatf("%s (expected sleep %b, lines %b)", what, sleep_expected, lines_expected));
  endtask

  // Compare with the model after every rising edge
  always @(posedge clk) begin
    #2;
    if (watch_unknown) check_model("rising edge");
  end

  // Watch for unknown outputs
  always @(outputs)
    if (watch_unknown && $isunknown(outputs)) begin
      unknown_events++;
      $display("  unknown output at %0.1f ns: sleep %b, seg %b, bin %b", $realtime, sleep, seg,
               bin);
    end

  // Follow a release edge by edge
  // Code 0xff is held so that a short count would raise every line.
  task automatic expect_wake_up(input string label);
    code = 8'hff;
    for (int count = 1; count <= FirstLive + 1; count++) begin
      @(posedge clk);
      #2;
      check_state($sformatf("%s, edge %0d after release", label, count), count < WakeEdges,
                  count < FirstLive ? 19'h0 : 19'h7ffff);
    end
  endtask

  task automatic start_case(input string name);
    case_failed = 0;
    $display("front_end_tb: %s", name);
  endtask

  task automatic end_case(input string name);
    $display("front_end_tb: %s %s (%0d passed, %0d failed so far)", name,
             case_failed == 0 ? "passed" : "FAILED", passed, failed);
  endtask

  initial begin
    // Case 1: reset, wake-up and the code run
    start_case("case 1, reset, wake-up and all codes");
    #1 rst_n = 1'b0;
    #1 check_state("rst_n asserted with the clock stopped", 1'b1, '0);
    clock_on = 1'b1;
    repeat (3) @(negedge clk);
    check_state("rst_n held low for three edges", 1'b1, '0);
    code = 8'hff;
    rst_n = 1'b1;
    watch_unknown = 1'b1;
    #1 record(!$isunknown(outputs), "outputs known right after the release of rst_n");
    expect_wake_up("reset release");

    for (int value = 0; value < 256; value++) begin
      @(negedge clk);
      code = value[7:0];
    end
    for (int count = 0; count < RandomCodes; count++) begin
      @(negedge clk);
      code = $random(seed);
    end
    repeat (3) @(negedge clk);
    end_case("case 1");

    // Case 2: pd with the clock stopped
    start_case("case 2, pd asserted as the clock stops");
    code = 8'hff;
    repeat (3) @(negedge clk);
    check_state("awake before pd", 1'b0, 19'h7ffff);
    clock_on = 1'b0;
    pd = 1'b1;
    #1 check_state("1 ns after pd rises, clock stopped", 1'b1, '0);
    #300 check_state("300 ns later, clock stopped", 1'b1, '0);
    pd = 1'b0;
    #200 check_state("pd released, clock still stopped", 1'b1, '0);
    clock_on = 1'b1;
    expect_wake_up("clock restart after pd");
    end_case("case 2");

    // Case 3: short pd pulse
    start_case("case 3, 10 ns pd pulse between rising edges");
    repeat (4) @(negedge clk);
    @(posedge clk);
    #3 pd = 1'b1;
    #1 check_state("1 ns into the pd pulse", 1'b1, '0);
    #9 pd = 1'b0;
    #1 check_state("1 ns after the pd pulse", 1'b1, '0);
    expect_wake_up("pd pulse");
    end_case("case 3");

    // Case 4: rst_n pulsed while pd is high
    start_case("case 4, rst_n pulsed while pd is high");
    repeat (4) @(negedge clk);
    pd = 1'b1;
    #1 check_state("pd asserted", 1'b1, '0);
    repeat (3) @(negedge clk);
    rst_n = 1'b0;
    #1 check_state("rst_n low while pd is high", 1'b1, '0);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int count = 1; count <= FirstLive + 5; count++) begin
      @(posedge clk);
      #2 check_state($sformatf("rst_n released, pd still high, edge %0d", count), 1'b1, '0);
    end
    @(negedge clk);
    pd = 1'b0;
    expect_wake_up("pd release after the rst_n pulse");
    repeat (3) @(negedge clk);
    end_case("case 4");

    // Case 5: no unknown output since the reset release
    start_case("case 5, no x or z on any output after the reset release");
    record(unknown_events == 0, $sformatf("%0d unknown output events", unknown_events));
    end_case("case 5");

    watch_unknown = 1'b0;
    clock_on = 1'b0;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

  // Bound the run in simulated time
  initial begin
    #1ms;
    $display("front_end_tb: simulation did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule

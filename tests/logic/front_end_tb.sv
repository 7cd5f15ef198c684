// Front-end testbench
`timescale 1ns / 1ps

module front_end_tb;

  localparam int WakeEdges    = 2;
  localparam int HoldEdges    = 32;
  localparam int FirstLive    = WakeEdges + HoldEdges + 1;
  localparam int ChargeEdges  = WakeEdges + HoldEdges / 2;
  localparam int RandomCodes  = 500;
  localparam int RandomPulses = 24;
  localparam int Seed         = 20240611;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic [9:0]  code = 10'hxxx;
  logic        cal_busy = 1'b0;
  logic [14:0] seg;
  logic [3:0]  bin;
  logic [1:0]  sub;
  logic        sleep;
  logic        hold;
  logic        ready;

  front_end dut (.*);

  // Join the outputs on one wire
  // Icarus 13 returns 1 from $isunknown on a concatenation of nets, even when
  // every bit is known, so the check reads this wire instead.
  wire [23:0] outputs = {seg, bin, sub, sleep, hold, ready};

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
  // Counts rising edges since pd and rst_n were last released, keeps the codes of
  // the last two edges and the cal_busy of the last edge.
  int         edges = 0;
  logic [9:0] sampled, older;
  logic       dumped = 1'b0;
  wire        clear = pd || !rst_n;

  always @(posedge clk or posedge clear)
    if (clear) edges <= 0;
    else begin
      if (edges < 1000) edges <= edges + 1;
      older   <= sampled;
      sampled <= code;
      dumped  <= cal_busy;
    end

  function automatic logic [20:0] decode(input logic [9:0] value);
    logic [14:0] thermometer = 15'h7fff >> (15 - value[9:6]);
    return {thermometer, value[5:0]};
  endfunction

  function automatic logic [20:0] model_lines();
    return edges >= FirstLive && !dumped ? decode(older) : '0;
  endfunction

  // The code reaches the lines one edge after ready rises
  function automatic logic model_ready();
    return edges >= FirstLive - 1;
  endfunction

  // Lines that carry the code at this sample
  function automatic bit live();
    return edges >= FirstLive && !dumped;
  endfunction

  // Result bookkeeping
  task automatic record(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      case_failed++;
      if (failed <= 25)
        $display("  FAIL at %0.1f ns, %s: sleep %b, hold %b, ready %b, seg %b, bin %b, sub %b", $realtime,
                 what, sleep, hold, ready, seg, bin, sub);
    end
  endtask

  task automatic check_model(input string what);
    record(sleep === (edges < WakeEdges) && hold === (edges < ChargeEdges) && ready === model_ready()
           && outputs[23:3] === model_lines(),
           $sformatf("%s (model: edge %0d, cal_busy %b, sleep %b, hold %b, ready %b, lines %b)", what, edges,
                     dumped, edges < WakeEdges, edges < ChargeEdges, model_ready(), model_lines()));
  endtask

  task automatic check_state(input string what, input logic sleep_expected,
                             input logic hold_expected, input logic [20:0] lines_expected,
                             input logic ready_expected = 1'b0);
    record(sleep === sleep_expected && hold === hold_expected && ready === ready_expected
           && outputs[23:3] === lines_expected,
           $sformatf("%s (expected sleep %b, hold %b, ready %b, lines %b)", what, sleep_expected,
                     hold_expected, ready_expected, lines_expected));
  endtask

  // Compare with the model on both clock edges
  always @(posedge clk) begin
    #2;
    if (watch_unknown) check_model("rising edge");
  end

  always @(negedge clk)
    if (watch_unknown) check_model("falling edge");

  // Check the carry codes against typed-out lines
  // These do not go through the model's decoder, so a slip shared by the model
  // and the design still shows at the major carry and at both ends of the range.
  // Codes 0, 508, 512 and 1020 are the 8-bit codes 0, 127, 128 and 255.
  always @(posedge clk) begin
    #2;
    if (watch_unknown && live())
      case (older)
        10'd0:    record(seg === 15'h0000 && bin === 4'h0 && sub === 2'h0, "code 0 on the lines");
        10'd3:    record(seg === 15'h0000 && bin === 4'h0 && sub === 2'h3, "code 3 on the lines");
        10'd4:    record(seg === 15'h0000 && bin === 4'h1 && sub === 2'h0, "code 4 on the lines");
        10'd508:  record(seg === 15'h007f && bin === 4'hf && sub === 2'h0, "code 508 on the lines");
        10'd511:  record(seg === 15'h007f && bin === 4'hf && sub === 2'h3, "code 511 on the lines");
        10'd512:  record(seg === 15'h00ff && bin === 4'h0 && sub === 2'h0, "code 512 on the lines");
        10'd1020: record(seg === 15'h7fff && bin === 4'hf && sub === 2'h0, "code 1020 on the lines");
        10'd1023: record(seg === 15'h7fff && bin === 4'hf && sub === 2'h3, "code 1023 on the lines");
        default: ;
      endcase
  end

  // Weigh the lines against the code
  // The weights are those of the groups in LSB10 (64 a segment, 32 to 4 for b3 to
  // b0, 2 and 1 for s1 and s0). The check does not use the model's decoder, so it
  // also catches lines that the model and the design exchange alike.
  function automatic int weight(input logic [14:0] segments, input logic [3:0] binary,
                                input logic [1:0] fraction);
    return 64 * $countones(segments) + 4 * binary + fraction;
  endfunction

  always @(posedge clk) begin
    #2;
    if (watch_unknown && live())
      record(!$isunknown(outputs) && (seg & (seg + 15'd1)) == 15'h0
             && weight(seg, bin, sub) == int'(older),
             $sformatf("code %0d weighed on the lines as %0d", older, weight(seg, bin, sub)));
  end

  // Note every line seen at both levels
  logic [20:0] seen_high = '0, seen_low = '0;
  always @(posedge clk) begin
    #2;
    if (watch_unknown && live()) begin
      seen_high |= outputs[23:3];
      seen_low  |= ~outputs[23:3];
    end
  end

  // Watch for unknown outputs
  always @(outputs)
    if (watch_unknown && $isunknown(outputs)) begin
      unknown_events++;
      $display("  unknown output at %0.1f ns: sleep %b, hold %b, ready %b, seg %b, bin %b, sub %b",
               $realtime, sleep, hold, ready, seg, bin, sub);
    end

  // Follow a release edge by edge
  // Code 1023 is held so that a short count would raise every line.
  task automatic expect_wake_up(input string label);
    code = 10'h3ff;
    for (int count = 1; count <= FirstLive + 1; count++) begin
      @(posedge clk);
      #2;
      check_state($sformatf("%s, edge %0d after release", label, count), count < WakeEdges,
                  count < ChargeEdges, count < FirstLive ? 21'h0 : 21'h1fffff, count >= FirstLive - 1);
    end
  endtask

  // Drive one code a cycle
  task automatic drive(input logic [9:0] value);
    @(negedge clk);
    code = value;
  endtask

  // Drive an 8-bit code as 8-bit use does, in code[9:2] with code[1:0] low
  task automatic drive_8bit(input logic [7:0] value);
    drive({value, 2'b00});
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
    int offset, width, early;

    // Case 1: reset, wake-up and the code run
    start_case("case 1, reset, wake-up and all codes");
    #1 rst_n = 1'b0;
    #1 check_state("rst_n asserted with the clock stopped", 1'b1, 1'b1, '0);
    clock_on = 1'b1;
    repeat (3) @(negedge clk);
    check_state("rst_n held low for three edges", 1'b1, 1'b1, '0);
    code = 10'h3ff;
    rst_n = 1'b1;
    watch_unknown = 1'b1;
    #1 record(!$isunknown(outputs), "outputs known right after the release of rst_n");
    expect_wake_up("reset release");

    for (int value = 0; value < 1024; value++) drive(value[9:0]);
    for (int value = 1023; value >= 0; value--) drive(value[9:0]);
    for (int value = 0; value < 256; value++) drive_8bit(value[7:0]);
    for (int value = 255; value >= 0; value--) drive_8bit(value[7:0]);
    for (int count = 0; count < RandomCodes; count++) drive($random(seed));
    repeat (3) @(negedge clk);
    end_case("case 1");

    // Case 2: directed codes
    start_case("case 2, major carry, full-scale steps and single bits");
    for (int count = 0; count < 8; count++) begin
      drive(10'd511);
      drive(10'd512);
      drive_8bit(8'd127);
      drive_8bit(8'd128);
    end
    for (int count = 0; count < 4; count++) begin
      drive(10'd0);
      drive(10'd1023);
      drive_8bit(8'd0);
      drive_8bit(8'd255);
    end
    for (int segment = 1; segment < 16; segment++) begin
      drive_8bit(8'(16 * segment - 1));
      drive_8bit(8'(16 * segment));
      drive_8bit(8'(16 * segment - 1));
    end
    for (int bit_index = 0; bit_index < 10; bit_index++) begin
      drive(10'(1 << bit_index));
      drive(10'h000);
      drive(~10'(1 << bit_index));
      drive(10'h3ff);
    end
    repeat (3) @(negedge clk);
    for (int line = 0; line < 21; line++)
      record(seen_high[line] && seen_low[line],
             $sformatf("line %0d seen at 0 and at 1 (%b%b)", line, seen_low[line],
                       seen_high[line]));
    end_case("case 2");

    // Case 3: pd with the clock stopped
    start_case("case 3, pd asserted as the clock stops");
    code = 10'h3ff;
    repeat (3) @(negedge clk);
    check_state("awake before pd", 1'b0, 1'b0, 21'h1fffff, 1'b1);
    clock_on = 1'b0;
    pd = 1'b1;
    #1 check_state("1 ns after pd rises, clock stopped", 1'b1, 1'b1, '0);
    #300 check_state("300 ns later, clock stopped", 1'b1, 1'b1, '0);
    pd = 1'b0;
    #200 check_state("pd released, clock still stopped", 1'b1, 1'b1, '0);
    clock_on = 1'b1;
    expect_wake_up("clock restart after pd");
    end_case("case 3");

    // Case 4: short pd pulses
    start_case("case 4, 10 ns pd pulses between and across rising edges");
    repeat (4) @(negedge clk);
    @(posedge clk);
    #3 pd = 1'b1;
    #1 check_state("1 ns into the pd pulse", 1'b1, 1'b1, '0);
    #9 pd = 1'b0;
    #1 check_state("1 ns after the pd pulse", 1'b1, 1'b1, '0);
    expect_wake_up("pd pulse between edges");
    repeat (4) @(negedge clk);
    #5 pd = 1'b1;
    #1 check_state("1 ns into a pd pulse across a rising edge", 1'b1, 1'b1, '0);
    #9 pd = 1'b0;
    #1 check_state("1 ns after the pd pulse across a rising edge", 1'b1, 1'b1, '0);
    expect_wake_up("pd pulse across an edge");
    end_case("case 4");

    // Case 5: pd pulse during the wake-up count
    start_case("case 5, pd pulse while the count runs");
    repeat (4) @(negedge clk);
    pd = 1'b1;
    #10 pd = 1'b0;
    code = 10'h3ff;
    repeat (WakeEdges + 20) @(posedge clk);
    #3 pd = 1'b1;
    #10 pd = 1'b0;
    #1 check_state("1 ns after a pd pulse 20 edges into the count", 1'b1, 1'b1, '0);
    expect_wake_up("count restarted by pd");
    end_case("case 5");

    // Case 6: rst_n pulsed while pd is high
    start_case("case 6, rst_n pulsed while pd is high");
    repeat (4) @(negedge clk);
    pd = 1'b1;
    #1 check_state("pd asserted", 1'b1, 1'b1, '0);
    repeat (3) @(negedge clk);
    rst_n = 1'b0;
    #1 check_state("rst_n low while pd is high", 1'b1, 1'b1, '0);
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    for (int count = 1; count <= FirstLive + 5; count++) begin
      @(posedge clk);
      #2 check_state($sformatf("rst_n released, pd still high, edge %0d", count), 1'b1, 1'b1, '0);
    end
    @(negedge clk);
    pd = 1'b0;
    expect_wake_up("pd release after the rst_n pulse");
    repeat (3) @(negedge clk);
    end_case("case 6");

    // Case 7: short rst_n pulse while awake
    start_case("case 7, 10 ns rst_n pulse while awake");
    repeat (4) @(negedge clk);
    #3 rst_n = 1'b0;
    #1 check_state("1 ns into the rst_n pulse", 1'b1, 1'b1, '0);
    #9 rst_n = 1'b1;
    expect_wake_up("rst_n pulse");
    end_case("case 7");

    // Case 8: pd pulses of seeded width and phase
    start_case("case 8, pd pulses of random width and phase with random codes");
    for (int count = 0; count < RandomPulses; count++) begin
      offset = 1 + {$random(seed)} % 19;
      width  = 1 + {$random(seed)} % 30;
      early  = {$random(seed)} % FirstLive;
      repeat (4) drive($random(seed));
      @(posedge clk);
      #(offset) pd = 1'b1;
      #1 check_state($sformatf("pulse %0d, %0d ns after an edge", count, offset), 1'b1, 1'b1, '0);
      #(width - 1) pd = 1'b0;
      code = $random(seed);
      repeat (early) drive($random(seed));

      // Restart the count part of the way through
      @(posedge clk);
      #3 pd = 1'b1;
      #10 pd = 1'b0;
      expect_wake_up($sformatf("pulse %0d of %0d ns", count, width));
    end
    end_case("case 8");

    // Case 9: every carry of the 10-bit code
    // Each step from an odd code to the next code carries out of s0, into the binary
    // lines from every code 3 modulo 4 and into the segments from every code 63
    // modulo 64, and each is crossed up and back down.
    start_case("case 9, every sub-LSB, binary and segment carry of the 10-bit code both ways");
    for (int value = 1; value < 1023; value += 2) begin
      drive(10'(value));
      drive(10'(value + 1));
      drive(10'(value));
    end
    repeat (3) @(negedge clk);
    end_case("case 9");

    // Case 10: cal_busy from the calibration engine
    // cal_busy changes 1 ns after a falling edge, so that the lines are seen to keep
    // the code until the next rising edge.
    start_case("case 10, every line on the dump side from the edge after cal_busy rises");
    code = 10'h3ff;
    repeat (3) @(negedge clk);
    #1 cal_busy = 1'b1;
    #2 check_state("cal_busy raised, before the next edge", 1'b0, 1'b0, 21'h1fffff, 1'b1);
    @(posedge clk);
    #2 check_state("first edge with cal_busy high", 1'b0, 1'b0, '0, 1'b1);
    repeat (40) drive($random(seed));
    @(negedge clk) code = 10'h3ff;
    repeat (3) @(negedge clk);
    #1 cal_busy = 1'b0;
    #2 check_state("cal_busy lowered, before the next edge", 1'b0, 1'b0, '0, 1'b1);
    @(posedge clk);
    #2 check_state("first edge with cal_busy low", 1'b0, 1'b0, 21'h1fffff, 1'b1);

    // Toggle cal_busy at random under random codes
    for (int count = 0; count < 400; count++) begin
      @(negedge clk);
      code = $random(seed);
      if ({$random(seed)} % 4 == 0) cal_busy = ~cal_busy;
    end

    // Hold cal_busy through a pd pulse and the wake-up
    @(negedge clk) cal_busy = 1'b1;
    code = 10'h3ff;
    #3 pd = 1'b1;
    #10 pd = 1'b0;
    for (int count = 1; count <= FirstLive + 5; count++) begin
      @(posedge clk);
      #2 check_state($sformatf("cal_busy high, edge %0d after pd", count), count < WakeEdges,
                     count < ChargeEdges, '0, count >= FirstLive - 1);
    end
    @(negedge clk) cal_busy = 1'b0;
    @(posedge clk);
    #2 check_state("cal_busy lowered after the wake-up", 1'b0, 1'b0, 21'h1fffff, 1'b1);
    repeat (3) @(negedge clk);
    end_case("case 10");

    // Case 11: no unknown output since the reset release
    start_case("case 11, no x or z on any output after the reset release");
    record(unknown_events == 0, $sformatf("%0d unknown output events", unknown_events));
    end_case("case 11");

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

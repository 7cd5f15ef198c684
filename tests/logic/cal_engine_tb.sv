// Calibration-engine testbench
`timescale 1ns / 1ps

module cal_engine_tb;

  localparam int Groups   = 17;
  localparam int Bits     = 6;
  localparam int Nominal  = 32;
  localparam int MaxDraws = 8;
  localparam int Seed     = 20240613;

  // Sequence timing in clock cycles
  // A cal rise between edges is synchronised by two flops and detected against a
  // third, so the start falls on the third rising edge after it.
  localparam int SyncEdges   = 3;
  localparam int Warmup      = 32;
  localparam int Decision    = 16;
  localparam int Gap         = 2;
  localparam int Search      = 2 * Decision * (Bits + 1);
  localparam int GroupCycles = Gap + Search + 2 * Gap;
  localparam int WakeEdges   = 34;
  localparam real ClockNs    = 20.0;

  // Comparator delay in ns
  localparam int ComparatorDelay = 3;

  // Line indices
  localparam int ParkB3 = 15, ParkB2 = 16, ParkRef = 17;
  localparam int CalB3A = 15, CalB3B = 16, CalB2A = 17, CalB2B = 18, CalRef = 19;

  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic         pd = 1'b0;
  logic         ready = 1'b0;
  logic         cal = 1'b0;
  logic [4:0]   trim_sel = '0;
  logic [5:0]   trim_wdata = '0;
  logic         trim_we = 1'b0;
  logic         cmp_out = 1'b0;
  logic         cal_busy;
  logic         cal_valid;
  logic [5:0]   trim_rdata;
  logic [101:0] trim;
  logic [17:0]  park;
  logic [19:0]  cal_switch;
  logic         chop;
  logic         cmp_en;

  cal_engine dut (.*);

  // Join the outputs on one wire
  // Icarus 13 returns 1 from $isunknown on a concatenation of nets, even when
  // every bit is known, so the checks read this wire instead.
  wire [149:0] outputs = {cal_busy, cal_valid, trim_rdata, trim, park, cal_switch, chop, cmp_en};

  int passed = 0;
  int failed = 0;
  int case_failed;
  int unknown_events = 0;
  bit watch = 1'b0;
  int seed = Seed;

  // Gated 50 MHz clock
  bit clock_on = 1'b0;
  always #10 clk = clock_on ? ~clk : 1'b0;

  function automatic string group_name(input int k);
    if (k == 0) return "b2";
    if (k == 1) return "b3";
    return $sformatf("t%0d", k - 2);
  endfunction

  // Result bookkeeping
  task automatic record(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      case_failed++;
      if (failed <= 25)
        $display("  FAIL at %0.1f ns, %s", $realtime, what);
    end
  endtask

  // Draws from the static search
  // Currents are in uA, one draw of every group with its trim bits and the codes and
  // trims that the static search found in each chopper position.
  int  draws = 0;
  real offset_of [MaxDraws];
  real fixed_of [MaxDraws];
  real base_of [MaxDraws * Groups];
  real step_of [MaxDraws * Groups * Bits];
  int  code0_of [MaxDraws * Groups];
  int  code1_of [MaxDraws * Groups];
  int  trim_of [MaxDraws * Groups];

  task automatic load_draws();
    string path, line, word, name;
    int    file, count, index, order, code0, code1, value, groups_read;
    real   fixed [5];
    real   base;
    real   steps [Bits];

    if (!$value$plusargs("draws=%s", path)) begin
      $display("cal_engine_tb: no +draws=FILE given");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("cal_engine_tb: cannot open %s", path);
      $fatal(1);
    end

    // Read one keyword a line and skip the comments
    index = -1;
    groups_read = 0;
    while ($fgets(line, file)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%s", word);
      if (word == "draws") count = $sscanf(line, "draws %d", draws) - 1;
      else if (word == "draw") begin
        index++;
        count = $sscanf(line, "draw %d %f", order, offset_of[index]) - 2;
        if (order != index) count = -1;
      end else if (word == "fixed") begin
        count = $sscanf(line, "fixed %f %f %f %f %f", fixed[0], fixed[1], fixed[2], fixed[3], fixed[4]) - 5;
        fixed_of[index] = fixed[0] + fixed[1] + fixed[2] + fixed[3] + fixed[4];
      end else if (word == "group") begin
        count = $sscanf(line, "group %d %s %f %f %f %f %f %f %f %d %d %d", order, name, base, steps[0],
                        steps[1], steps[2], steps[3], steps[4], steps[5], code0, code1, value) - 12;
        if (index < 0 || order < 0 || order >= Groups || name != group_name(order)) count = -1;
        else begin
          base_of[index * Groups + order] = base;
          for (int b = 0; b < Bits; b++) step_of[(index * Groups + order) * Bits + b] = steps[b];
          code0_of[index * Groups + order] = code0;
          code1_of[index * Groups + order] = code1;
          trim_of[index * Groups + order] = value;
          groups_read++;
        end
      end else count = -1;
      if (count != 0 || index >= MaxDraws) begin
        $display("cal_engine_tb: unreadable line in %s: %s", path, line);
        $fatal(1);
      end
    end
    $fclose(file);
    if (draws < 4 || draws != index + 1 || groups_read != draws * Groups) begin
      $display("cal_engine_tb: %s holds %0d draws and %0d group lines", path, index + 1, groups_read);
      $fatal(1);
    end
    $display("cal_engine_tb: %0d draws read from %s", draws, path);
  endtask

  // Behavioural comparator
  // The buses are summed from the engine's own lines: a group adds its current at its
  // present trim to a bus while its pair is parked and its switch to that bus is on.
  // The chopper exchanges the inputs, so the offset keeps its sign at the comparator.
  int  active = 0;
  real bus_a, bus_b;
  bit  decision;

  function automatic real group_current(input int k);
    real current;
    current = base_of[active * Groups + k];
    for (int b = 0; b < Bits; b++)
      if (trim[Bits * k + b] === 1'b1) current += step_of[(active * Groups + k) * Bits + b];
    return current;
  endfunction

  always @(trim or park or cal_switch or chop or cmp_en or active) begin
    bus_a = 0.0;
    bus_b = 0.0;
    for (int i = 0; i < 15; i++)
      if (park[i] === 1'b1 && cal_switch[i] === 1'b1) bus_a += group_current(2 + i);
    if (park[ParkB3] === 1'b1) begin
      if (cal_switch[CalB3A] === 1'b1) bus_a += group_current(1);
      if (cal_switch[CalB3B] === 1'b1) bus_b += group_current(1);
    end
    if (park[ParkB2] === 1'b1) begin
      if (cal_switch[CalB2A] === 1'b1) bus_a += group_current(0);
      if (cal_switch[CalB2B] === 1'b1) bus_b += group_current(0);
    end
    if (park[ParkRef] === 1'b1 && cal_switch[CalRef] === 1'b1) bus_b += fixed_of[active];
    if (chop === 1'b1) decision = bus_b - bus_a + offset_of[active] > 0.0;
    else               decision = bus_a - bus_b + offset_of[active] > 0.0;
    cmp_out <= #(ComparatorDelay) cmp_en === 1'b1 && decision;
  end

  // Reference model
  // It follows the engine edge by edge from the inputs that the bench drives and the
  // comparator above. Its lines are registered like the engine's, from the state
  // before each edge.
  typedef enum int {Off, Warm, Connect, Settle, Decide, Release, Next} phase_t;

  phase_t      phase = Off;
  int          elapsed = 0;
  int          group = 0;
  bit          position = 1'b0;
  int          bit_index = 0;
  logic [5:0]  code = '0;
  logic [5:0]  first_code = '0;
  logic [5:0]  trims [Groups];
  bit          busy = 1'b0;
  bit          valid = 1'b0;
  bit          chopped = 1'b0;
  bit          enabled = 1'b0;
  bit          awake = 1'b0;
  logic [17:0] parked_lines = '0;
  logic [19:0] switch_lines = '0;
  logic [2:0]  cal_stages = '0;
  logic [1:0]  cmp_stages = '0;
  int          found0 [Groups];
  int          found1 [Groups];

  function automatic int length(input phase_t state);
    case (state)
      Warm:                   return Warmup;
      Connect, Release, Next: return Gap;
      Settle, Decide:         return Decision;
      default:                return 0;
    endcase
  endfunction

  // Lines of each group
  function automatic logic [17:0] park_of(input int k);
    logic [17:0] lines;
    lines = '0;
    lines[ParkRef] = 1'b1;
    lines[ParkB2]  = 1'b1;
    if (k >= 1) lines[ParkB3] = 1'b1;
    if (k >= 2) lines[k - 2]  = 1'b1;
    return lines;
  endfunction

  function automatic logic [19:0] switches_of(input int k);
    logic [19:0] lines;
    lines = '0;
    lines[CalRef] = 1'b1;
    if (k == 0) lines[CalB2A] = 1'b1;
    else begin
      lines[CalB2B] = 1'b1;
      if (k == 1) lines[CalB3A] = 1'b1;
      else begin
        lines[CalB3B] = 1'b1;
        lines[k - 2]  = 1'b1;
      end
    end
    return lines;
  endfunction

  task automatic model_clear(input bit with_reset);
    phase        = Off;
    elapsed      = 0;
    group        = 0;
    position     = 1'b0;
    bit_index    = 0;
    code         = '0;
    first_code   = '0;
    busy         = 1'b0;
    chopped      = 1'b0;
    enabled      = 1'b0;
    awake        = 1'b0;
    parked_lines = '0;
    switch_lines = '0;
    cmp_stages   = '0;
    if (with_reset) begin
      valid      = 1'b0;
      cal_stages = '0;
      for (int k = 0; k < Groups; k++) trims[k] = 6'(Nominal);
    end
  endtask

  task automatic model_edge();
    logic [17:0] park_next;
    logic [19:0] switch_next;
    logic [5:0]  kept;
    bit          start, larger, was_busy;

    // Sample the state before the edge
    was_busy    = busy;
    park_next   = busy && (phase == Settle || phase == Decide) ? park_of(group) : '0;
    switch_next = busy && (phase == Connect || phase == Settle || phase == Decide || phase == Release)
                  ? switches_of(group) : '0;
    start  = cal_stages[1] && !cal_stages[2] && ready === 1'b1 && awake && !busy;
    larger = cmp_stages[1] ^ chopped;
    cal_stages = {cal_stages[1:0], cal};

    // Trim port, refused while calibrating
    if (!was_busy && trim_we === 1'b1 && trim_sel < Groups) trims[trim_sel] = trim_wdata;
    if (pd) return;

    cmp_stages   = {cmp_stages[0], cmp_out};
    awake        = 1'b1;
    parked_lines = park_next;
    switch_lines = switch_next;

    // Sequencer
    if (phase == Off) begin
      if (start) begin
        phase   = Warm;
        elapsed = 0;
        group   = trim_sel < Groups ? int'(trim_sel) : 0;
        busy    = 1'b1;
        enabled = 1'b1;
        valid   = 1'b0;
      end
      return;
    end
    elapsed++;
    if (elapsed < length(phase)) return;
    elapsed = 0;
    case (phase)
      Warm: phase = Connect;

      Connect: begin
        phase        = Settle;
        trims[group] = 6'(Nominal);
        position     = 1'b0;
        chopped      = 1'b0;
        bit_index    = Bits - 1;
        code         = '0;
      end

      Settle: phase = Decide;

      // Keep the trial bit while the group is not larger
      Decide: begin
        kept = larger ? code : trims[group];
        if (bit_index > 0) begin
          code = kept;
          bit_index--;
          trims[group] = kept | 6'(1 << bit_index);
        end else if (!position) begin
          found0[group] = kept;
          first_code    = kept;
          position      = 1'b1;
          chopped       = 1'b1;
          bit_index     = Bits - 1;
          code          = '0;
          trims[group]  = 6'(Nominal);
          phase         = Settle;
        end else begin
          found1[group] = kept;
          trims[group]  = 6'((int'(first_code) + int'(kept) + 1) / 2);
          chopped       = 1'b0;
          phase         = Release;
        end
      end

      Release: phase = Next;

      Next:
        if (group == Groups - 1) begin
          phase   = Off;
          busy    = 1'b0;
          enabled = 1'b0;
          valid   = 1'b1;
        end else begin
          group++;
          phase = Connect;
        end

      default: phase = Off;
    endcase
  endtask

  always @(negedge rst_n) model_clear(1'b1);
  always @(posedge pd) model_clear(1'b0);
  always @(posedge clk) if (rst_n === 1'b1) model_edge();

  function automatic logic [101:0] trim_lines();
    logic [101:0] lines;
    for (int k = 0; k < Groups; k++) lines[Bits * k +: Bits] = trims[k];
    return lines;
  endfunction

  function automatic logic [149:0] model_outputs();
    logic [5:0] read;
    read = trim_sel < Groups ? trims[trim_sel] : '0;
    return {busy, valid, read, trim_lines(), parked_lines, switch_lines, chopped, enabled};
  endfunction

  // Name every output field that differs from the model
  function automatic string differences(input logic [149:0] expected);
    string text;
    text = "";
    if (outputs[149] !== expected[149]) text = {text, $sformatf(" cal_busy %b/%b", outputs[149], expected[149])};
    if (outputs[148] !== expected[148]) text = {text, $sformatf(" cal_valid %b/%b", outputs[148], expected[148])};
    if (outputs[147:142] !== expected[147:142])
      text = {text, $sformatf(" trim_rdata %0d/%0d", outputs[147:142], expected[147:142])};
    for (int k = 0; k < Groups; k++)
      if (outputs[40 + Bits * k +: Bits] !== expected[40 + Bits * k +: Bits])
        text = {text, $sformatf(" trim %s %0d/%0d", group_name(k), outputs[40 + Bits * k +: Bits],
                                expected[40 + Bits * k +: Bits])};
    if (outputs[39:22] !== expected[39:22]) text = {text, $sformatf(" park %b/%b", outputs[39:22], expected[39:22])};
    if (outputs[21:2] !== expected[21:2])
      text = {text, $sformatf(" cal_switch %b/%b", outputs[21:2], expected[21:2])};
    if (outputs[1] !== expected[1]) text = {text, $sformatf(" chop %b/%b", outputs[1], expected[1])};
    if (outputs[0] !== expected[0]) text = {text, $sformatf(" cmp_en %b/%b", outputs[0], expected[0])};
    return text;
  endfunction

  task automatic check_model(input string what);
    logic [149:0] expected;
    expected = model_outputs();
    record(outputs === expected, $sformatf("%s against the model (seen/model):%s", what, differences(expected)));
  endtask

  // Compare with the model on both clock edges
  // The inputs change on the falling edge, so both samples wait 2 ns for trim_rdata.
  always @(posedge clk) begin
    #2;
    if (watch) check_model("rising edge");
  end

  always @(negedge clk) begin
    #2;
    if (watch) check_model("falling edge");
  end

  // Watch the order of the pair and switch lines
  // A pair may be parked only while its calibration switch is on and was on one edge
  // before, and the switch stays on for the edge after the release. pd and rst_n drop
  // both at once, so they clear the history.
  logic [17:0] park_before = '0;
  logic [19:0] switch_before = '0;

  function automatic logic on_bus(input logic [19:0] switches, input int line);
    case (line)
      ParkRef: return switches[CalRef];
      ParkB2:  return switches[CalB2A] | switches[CalB2B];
      ParkB3:  return switches[CalB3A] | switches[CalB3B];
      default: return switches[line];
    endcase
  endfunction

  function automatic int bus_a_switch(input int k);
    return k == 0 ? CalB2A : k == 1 ? CalB3A : k - 2;
  endfunction

  task automatic check_order();
    bit ok;
    int on_a;
    ok   = !$isunknown(outputs[39:2]);
    on_a = 0;
    for (int k = 0; k < Groups; k++) on_a += cal_switch[bus_a_switch(k)] === 1'b1;
    for (int line = 0; line < 18; line++) begin
      if (park[line] && !(on_bus(switch_before, line) && on_bus(cal_switch, line))) ok = 1'b0;
      if (park_before[line] && !on_bus(cal_switch, line)) ok = 1'b0;
    end
    if (cal_switch[CalB2A] && cal_switch[CalB2B] || cal_switch[CalB3A] && cal_switch[CalB3B] || on_a > 1)
      ok = 1'b0;
    record(ok, $sformatf("line order: park %b after %b, cal_switch %b after %b", park, park_before,
                         cal_switch, switch_before));
  endtask

  always @(posedge clk) begin
    #2;
    if (watch) check_order();
    park_before   = park;
    switch_before = cal_switch;
  end

  always @(posedge pd or negedge rst_n) begin
    park_before   = '0;
    switch_before = '0;
  end

  // Watch for unknown outputs
  always @(outputs)
    if (watch && $isunknown(outputs)) begin
      unknown_events++;
      if (unknown_events <= 10) $display("  unknown output at %0.1f ns: %b", $realtime, outputs);
    end

  task automatic start_case(input string name);
    case_failed = 0;
    $display("cal_engine_tb: %s", name);
  endtask

  task automatic end_case(input string name);
    $display("cal_engine_tb: %s %s (%0d passed, %0d failed so far)", name,
             case_failed == 0 ? "passed" : "FAILED", passed, failed);
  endtask

  // Idle state with every line off
  task automatic check_idle(input string what, input logic valid_expected);
    record(cal_busy === 1'b0 && cal_valid === valid_expected && park === '0 && cal_switch === '0
           && chop === 1'b0 && cmp_en === 1'b0,
           $sformatf("%s: cal_busy %b, cal_valid %b (expected %b), park %b, cal_switch %b, chop %b, cmp_en %b",
                     what, cal_busy, cal_valid, valid_expected, park, cal_switch, chop, cmp_en));
  endtask

  function automatic logic [5:0] trim_of_line(input int k);
    return trim[Bits * k +: Bits];
  endfunction

  task automatic write_trim(input int select, input logic [5:0] value);
    @(negedge clk);
    trim_sel   = 5'(select);
    trim_wdata = value;
    trim_we    = 1'b1;
    @(negedge clk);
    trim_we    = 1'b0;
    trim_wdata = 6'($random(seed));
  endtask

  // Bring ready up as the front end does after a release
  task automatic wake_up();
    ready = 1'b0;
    repeat (WakeEdges) @(posedge clk);
    @(negedge clk) ready = 1'b1;
  endtask

  // Raise cal between edges and count edges from there
  int edge_count = 0;
  always @(posedge clk) edge_count++;

  task automatic raise_cal(input int select, output int rise_edge);
    @(negedge clk);
    trim_sel  = 5'(select);
    cal       = 1'b1;
    rise_edge = edge_count;
  endtask

  // Run one calibration to its end
  // Each group's final trim is written on the edge where chop falls, which is found
  // on the lines and checked against the typed-out cycle count and the static search.
  task automatic calibrate(input int draw, input int select, input bit report, input string label);
    int rise, count, first, groups, done, held [Groups];
    bit chop_before, busy_rose;

    first  = select < Groups ? select : 0;
    groups = Groups - first;
    active = draw;
    for (int k = 0; k < first; k++) held[k] = trim_of_line(k);
    raise_cal(select, rise);
    done = 0;
    busy_rose = 1'b0;
    chop_before = chop;
    for (count = 1; count <= SyncEdges + Warmup + groups * GroupCycles + 10; count++) begin
      @(posedge clk);
      #2;
      if (count == 4) cal = 1'b0;
      if (count == SyncEdges) begin
        record(cal_busy === 1'b1 && cal_valid === 1'b0 && cmp_en === 1'b1,
               $sformatf("%s: start on edge %0d after cal rose (cal_busy %b, cal_valid %b, cmp_en %b)",
                         label, count, cal_busy, cal_valid, cmp_en));
        busy_rose = cal_busy === 1'b1;
      end
      if (chop_before === 1'b1 && chop === 1'b0) begin
        record(done < groups && count == SyncEdges + Warmup + done * GroupCycles + Gap + Search
               && cal_switch[bus_a_switch(first + done)] === 1'b1,
               $sformatf("%s: trim of group %0d final on edge %0d", label, first + done, count));
        if (report)
          $display("cal_engine_tb: %s trim final on edge %0d after cal rose (%0.2f us)",
                   group_name(first + done), count, count * ClockNs / 1000.0);
        done++;
      end
      chop_before = chop;
      if (busy_rose && cal_busy !== 1'b1) break;
    end

    // Cycle count
    record(count == SyncEdges + Warmup + groups * GroupCycles && done == groups,
           $sformatf("%s: cal_busy fell on edge %0d after cal rose, %0d groups finished", label, count, done));
    if (report)
      $display("cal_engine_tb: cal_busy fell on edge %0d after cal rose (%0.2f us)", count,
               count * ClockNs / 1000.0);
    check_idle({label, ", after the calibration"}, 1'b1);

    // Codes of the static search
    for (int k = 0; k < Groups; k++)
      if (k < first)
        record(trim_of_line(k) === 6'(held[k]),
               $sformatf("%s: %s trim %0d kept at %0d", label, group_name(k), trim_of_line(k), held[k]));
      else
        record(found0[k] == code0_of[draw * Groups + k] && found1[k] == code1_of[draw * Groups + k]
               && trim_of_line(k) === 6'(trim_of[draw * Groups + k]),
               $sformatf("%s: %s codes %0d and %0d, trim %0d, static search %0d and %0d, trim %0d", label,
                         group_name(k), found0[k], found1[k], trim_of_line(k), code0_of[draw * Groups + k],
                         code1_of[draw * Groups + k], trim_of[draw * Groups + k]));
  endtask

  // Start a calibration and stop after some edges, between two edges
  task automatic start_and_wait(input int draw, input int edges);
    int rise;
    active = draw;
    raise_cal(0, rise);
    repeat (4) @(posedge clk);
    @(negedge clk) cal = 1'b0;
    while (edge_count < rise + edges) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic hold_idle(input int edges, input string what, input logic valid_expected);
    for (int count = 0; count < edges; count++) begin
      @(posedge clk);
      #2 check_idle($sformatf("%s, edge %0d", what, count + 1), valid_expected);
    end
  endtask

  initial begin
    logic [5:0] values [Groups];
    logic [5:0] kept [Groups];
    int rise, trial_group;

    load_draws();

    // Case 1: reset
    start_case("case 1, reset and idle");
    #1 rst_n = 1'b0;
    #1 watch = 1'b1;
    record(trim === {Groups{6'(Nominal)}} && cal_valid === 1'b0, "every trim at 32 with rst_n low and no clock");
    check_idle("rst_n low, clock stopped", 1'b0);
    clock_on = 1'b1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    wake_up();
    hold_idle(10, "idle after the reset", 1'b0);
    end_case("case 1");

    // Case 2: trim port
    start_case("case 2, trim port writes and reads");
    for (int k = 0; k < Groups; k++) begin
      values[k] = 6'($random(seed));
      write_trim(k, values[k]);
    end
    for (int select = Groups; select < 32; select++) write_trim(select, 6'($random(seed)));
    write_trim(3, 6'd0);
    write_trim(4, 6'd63);
    values[3] = 6'd0;
    values[4] = 6'd63;
    for (int select = 0; select < 32; select++) begin
      @(negedge clk) trim_sel = 5'(select);
      #1 record(trim_rdata === (select < Groups ? values[select] : 6'd0),
                $sformatf("trim_rdata %0d for selection %0d", trim_rdata, select));
      if (select < Groups)
        record(trim_of_line(select) === values[select],
               $sformatf("trim lines of %s at %0d, written %0d", group_name(select), trim_of_line(select),
                         values[select]));
    end
    check_idle("after the port writes", 1'b0);
    end_case("case 2");

    // Case 3: full calibrations
    start_case("case 3, full calibrations against the static search");
    for (int draw = 0; draw < draws; draw++) begin
      $display("cal_engine_tb: draw %0d, offset %0.4f uA, started with trim_sel %0d", draw, offset_of[draw],
               draw == 2 ? 23 : 0);
      calibrate(draw, draw == 2 ? 23 : 0, draw == 0, $sformatf("draw %0d", draw));
      hold_idle(5, "idle after a calibration", 1'b1);
    end
    end_case("case 3");

    // Case 4: cal while asleep
    start_case("case 4, cal ignored with pd high or ready low");
    for (int k = 0; k < Groups; k++) kept[k] = trim_of_line(k);
    @(negedge clk) pd = 1'b1;
    raise_cal(0, rise);
    hold_idle(8, "cal raised with pd high and ready high", 1'b1);
    @(negedge clk) cal = 1'b0;
    hold_idle(4, "cal lowered with pd high", 1'b1);
    @(negedge clk) pd = 1'b0;
    ready = 1'b0;
    repeat (3) @(negedge clk);
    raise_cal(0, rise);
    hold_idle(8, "cal raised with ready low", 1'b1);
    @(negedge clk) ready = 1'b1;
    hold_idle(8, "ready raised with cal still high", 1'b1);
    @(negedge clk) cal = 1'b0;
    for (int k = 0; k < Groups; k++)
      record(trim_of_line(k) === kept[k], $sformatf("%s trim kept while cal was ignored", group_name(k)));
    end_case("case 4");

    // Case 5: trims through pd
    start_case("case 5, trims kept through pd");
    @(negedge clk);
    #3 pd = 1'b1;
    #10 pd = 1'b0;
    #1 check_idle("after a 10 ns pd pulse", 1'b1);
    wake_up();
    @(negedge clk) clock_on = 1'b0;
    #5 pd = 1'b1;
    #500 check_idle("pd with the clock stopped", 1'b1);
    pd = 1'b0;
    #20 clock_on = 1'b1;
    wake_up();
    for (int k = 0; k < Groups; k++)
      record(trim_of_line(k) === kept[k] && kept[k] === 6'(trim_of[(draws - 1) * Groups + k]),
             $sformatf("%s trim %0d after pd, %0d before", group_name(k), trim_of_line(k), kept[k]));
    end_case("case 5");

    // Case 6: writes refused and cal ignored during a calibration
    start_case("case 6, trim writes refused and cal ignored while calibrating");
    active = 0;
    raise_cal(0, rise);
    repeat (4) @(posedge clk);
    @(negedge clk) cal = 1'b0;
    write_trim(12, 6'd5);
    record(trim_of_line(12) === kept[12], "write to t10 refused during the warm-up");
    while (edge_count < rise + SyncEdges + Warmup + GroupCycles + 40) @(posedge clk);
    write_trim(1, 6'd7);
    record(trim_of_line(1) !== 6'd7 && cal_busy === 1'b1, "write to b3 refused while b3 is searched");
    @(negedge clk) cal = 1'b1;
    repeat (6) @(posedge clk);
    @(negedge clk) cal = 1'b0;
    do begin
      @(posedge clk);
      #2;
    end while (cal_busy === 1'b1);
    record(edge_count == rise + SyncEdges + Warmup + Groups * GroupCycles,
           $sformatf("calibration of %0d edges with a second cal edge in it", edge_count - rise));
    for (int k = 0; k < Groups; k++)
      record(trim_of_line(k) === 6'(trim_of[k]), $sformatf("%s trim %0d after refused writes, static search %0d",
                                                          group_name(k), trim_of_line(k), trim_of[k]));
    check_idle("after the calibration with refused writes", 1'b1);
    end_case("case 6");

    // Case 7: pd in the middle of a calibration, clock running
    start_case("case 7, pd during a calibration with the clock running");
    for (int k = 0; k < Groups; k++) kept[k] = trim_of_line(k);
    trial_group = 5;
    start_and_wait(1, SyncEdges + Warmup + trial_group * GroupCycles + Gap + Decision * 9);
    @(posedge clk);
    #7 pd = 1'b1;
    #1 check_idle("1 ns after pd rose during a calibration", 1'b0);
    for (int k = 0; k < Groups; k++) begin
      if (k < trial_group)
        record(trim_of_line(k) === 6'(trim_of[Groups + k]), $sformatf("%s trim of draw 1 kept at pd", group_name(k)));
      else if (k > trial_group)
        record(trim_of_line(k) === kept[k], $sformatf("%s trim untouched at pd", group_name(k)));
      kept[k] = trim_of_line(k);
    end
    ready = 1'b0;
    hold_idle(20, "pd held with the clock running", 1'b0);
    @(negedge clk) pd = 1'b0;
    hold_idle(WakeEdges + 5, "after pd, no restart", 1'b0);
    ready = 1'b1;
    hold_idle(10, "ready back, no restart", 1'b0);
    for (int k = 0; k < Groups; k++)
      record(trim_of_line(k) === kept[k], $sformatf("%s trim kept through pd, trial code included", group_name(k)));
    end_case("case 7");

    // Case 8: pd with the clock stopped at its rise
    start_case("case 8, pd during a calibration as the clock stops");
    start_and_wait(2, SyncEdges + Warmup + 2 * GroupCycles + Gap + Decision * 4 + 3);
    for (int k = 0; k < Groups; k++) kept[k] = trim_of_line(k);
    @(negedge clk) clock_on = 1'b0;
    #3 pd = 1'b1;
    #1 check_idle("1 ns after pd rose with the clock stopped", 1'b0);
    #300 check_idle("300 ns into pd with the clock stopped", 1'b0);
    for (int k = 0; k < Groups; k++)
      record(trim_of_line(k) === kept[k], $sformatf("%s trim kept at pd with the clock stopped", group_name(k)));
    pd = 1'b0;
    #100 check_idle("pd released, clock still stopped", 1'b0);
    clock_on = 1'b1;
    wake_up();
    hold_idle(5, "clock restarted after pd", 1'b0);
    end_case("case 8");

    // Case 9: rst_n in the middle of a calibration
    start_case("case 9, rst_n during a calibration");
    start_and_wait(3, SyncEdges + Warmup + 4 * GroupCycles + Gap + Decision * 3);
    @(posedge clk);
    #5 rst_n = 1'b0;
    #1 check_idle("1 ns into an rst_n pulse during a calibration", 1'b0);
    record(trim === {Groups{6'(Nominal)}}, "every trim at 32 after rst_n");
    #9 rst_n = 1'b1;
    ready = 1'b0;
    hold_idle(3, "rst_n released", 1'b0);
    wake_up();
    hold_idle(5, "awake after rst_n", 1'b0);
    end_case("case 9");

    // Case 10: a start at t0 with b2 and b3 restored through the port
    start_case("case 10, b2 and b3 written, start at t0");
    write_trim(0, 6'(trim_of[2 * Groups]));
    write_trim(1, 6'(trim_of[2 * Groups + 1]));
    calibrate(2, 2, 1'b1, "start at t0");
    hold_idle(5, "idle after the start at t0", 1'b1);
    end_case("case 10");

    // Case 11: no unknown output since the first reset
    start_case("case 11, no x or z on any output after the first reset");
    record(unknown_events == 0, $sformatf("%0d unknown output events", unknown_events));
    end_case("case 11");

    watch = 1'b0;
    clock_on = 1'b0;
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish(0);
  end

  // Bound the run in simulated time
  initial begin
    #5ms;
    $display("cal_engine_tb: simulation did not finish");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1);
  end

endmodule

// dash-steer calibration engine
`timescale 1ns / 1ps

module cal_engine (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         pd,
  input  logic         ready,
  input  logic         cal,
  input  logic [4:0]   trim_sel,
  input  logic [5:0]   trim_wdata,
  input  logic         trim_we,
  input  logic         cmp_out,
  output logic         cal_busy,
  output logic         cal_valid,
  output logic [5:0]   trim_rdata,
  output logic [101:0] trim,
  output logic [17:0]  park,
  output logic [19:0]  cal_switch,
  output logic         chop,
  output logic         cmp_en
);

  // Groups in calibration order: 0 is b2, 1 is b3, 2 to 16 are t0 to t14
  localparam int Groups = 17;
  localparam int LastGroup = Groups - 1;
  localparam logic [5:0] Nominal = 6'd32;

  // Timing in clock cycles
  // The comparator needs 0.5 us after enable, and one decision of 16 cycles after
  // each trial code or chopper change.
  localparam int Warmup = 32;
  localparam int Decision = 16;
  localparam int Gap = 2;

  // Park and calibration-switch line indices
  localparam int ParkB3 = 15, ParkB2 = 16, ParkRef = 17;
  localparam int CalB3A = 15, CalB3B = 16, CalB2A = 17, CalB2B = 18, CalRef = 19;

  typedef enum logic [2:0] {Idle, Warm, Connect, Settle, Decide, Release, Next} state_t;

  // Combine the asynchronous clears
  // pd stops a calibration without a clock, and only rst_n touches the trims.
  logic clear_n;
  assign clear_n = rst_n & ~pd;

  // Synchronise cal and the comparator
  logic cal_meta, cal_sync, cal_last;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {cal_meta, cal_sync, cal_last} <= '0;
    else        {cal_meta, cal_sync, cal_last} <= {cal, cal_meta, cal_sync};

  logic cmp_meta, cmp_sync;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) {cmp_meta, cmp_sync} <= '0;
    else          {cmp_meta, cmp_sync} <= {cmp_out, cmp_meta};

  // Sequencer registers
  state_t     state;
  logic [4:0] group;
  logic [5:0] timer;
  logic       position;
  logic [2:0] bit_index;
  logic [5:0] code, first_code;
  logic [5:0] trims [Groups];
  logic [5:0] trial;
  assign trial = trims[group];

  // Hold off a start until the first edge after pd and rst_n release
  // The clear of the sequencer alone would keep a start during pd from running, but
  // the start would still clear cal_valid, whose flop only rst_n resets.
  logic awake;
  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) awake <= 1'b0;
    else          awake <= 1'b1;

  logic start;
  assign start = cal_sync & ~cal_last & ready & awake & ~cal_busy;

  // Decide on the synchronised comparator
  // In position 1 the chopper exchanges the inputs, so the decision is inverted back.
  // A trial bit is kept while the group is not larger than its reference.
  logic       larger;
  logic [5:0] kept;
  logic [6:0] sum;
  assign larger = cmp_sync ^ chop;
  assign kept   = larger ? code : trial;
  assign sum    = {1'b0, first_code} + {1'b0, kept} + 7'd1;

  logic timer_done;
  assign timer_done = timer == '0;

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      state      <= Idle;
      group      <= '0;
      timer      <= '0;
      position   <= 1'b0;
      bit_index  <= '0;
      code       <= '0;
      first_code <= '0;
      cal_busy   <= 1'b0;
      chop       <= 1'b0;
      cmp_en     <= 1'b0;
    end else begin
      if (!timer_done) timer <= timer - 6'd1;

      unique case (state)
        Idle:
          if (start) begin
            state    <= Warm;
            group    <= trim_sel <= 5'(LastGroup) ? trim_sel : '0;
            timer    <= 6'(Warmup - 1);
            cal_busy <= 1'b1;
            cmp_en   <= 1'b1;
          end

        Warm:
          if (timer_done) begin
            state <= Connect;
            timer <= 6'(Gap - 1);
          end

        // Calibration switches on, then the pairs parked with the first trial
        Connect:
          if (timer_done) begin
            state     <= Settle;
            timer     <= 6'(Decision - 1);
            position  <= 1'b0;
            chop      <= 1'b0;
            bit_index <= 3'd5;
            code      <= '0;
          end

        // One decision period after a chopper change
        Settle:
          if (timer_done) begin
            state <= Decide;
            timer <= 6'(Decision - 1);
          end

        // One trial bit a decision, MSB first
        Decide:
          if (timer_done) begin
            timer <= 6'(Decision - 1);
            if (bit_index != '0) begin
              code      <= kept;
              bit_index <= bit_index - 3'd1;
            end else if (!position) begin
              state      <= Settle;
              first_code <= kept;
              position   <= 1'b1;
              chop       <= 1'b1;
              bit_index  <= 3'd5;
              code       <= '0;
            end else begin
              state <= Release;
              timer <= 6'(Gap - 1);
              chop  <= 1'b0;
            end
          end

        // Pairs released, then the calibration switches off
        Release:
          if (timer_done) begin
            state <= Next;
            timer <= 6'(Gap - 1);
          end

        Next:
          if (timer_done) begin
            if (group == 5'(LastGroup)) begin
              state    <= Idle;
              cal_busy <= 1'b0;
              cmp_en   <= 1'b0;
            end else begin
              state <= Connect;
              group <= group + 5'd1;
              timer <= 6'(Gap - 1);
            end
          end

        default: state <= Idle;
      endcase
    end

  // Completion flag
  // A start clears it, so an interrupted calibration leaves it low.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                                                     cal_valid <= 1'b0;
    else if (start)                                                 cal_valid <= 1'b0;
    else if (state == Next && timer_done && group == 5'(LastGroup)) cal_valid <= 1'b1;

  // Search writes
  // The group under search carries its trial code on its own trim lines, and ends
  // with the rounded mean of its two codes.
  logic       search_write;
  logic [5:0] search_value;
  always_comb begin
    search_write = cal_busy && timer_done && (state == Connect || state == Decide);
    if (state == Connect || (bit_index == '0 && !position)) search_value = Nominal;
    else if (bit_index != '0)                               search_value = kept | (6'd1 << (bit_index - 3'd1));
    else                                                    search_value = sum[6:1];
  end

  // Trim registers
  // Only rst_n sets them to the nominal code, and a port write is refused while
  // calibrating.
  for (genvar k = 0; k < Groups; k++) begin : trim_registers
    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)
        trims[k] <= Nominal;
      else if (cal_busy) begin
        if (search_write && group == 5'(k)) trims[k] <= search_value;
      end else if (trim_we && trim_sel == 5'(k))
        trims[k] <= trim_wdata;

    assign trim[6 * k +: 6] = trims[k];
  end

  // Read port
  assign trim_rdata = trim_sel <= 5'(LastGroup) ? trims[trim_sel] : '0;

  // Park and calibration-switch lines, registered so that no decode glitch reaches
  // a level shifter
  logic connect_on, park_on;
  assign connect_on = cal_busy && (state == Connect || state == Settle || state == Decide || state == Release);
  assign park_on    = cal_busy && (state == Settle || state == Decide);

  logic [17:0] park_next;
  logic [19:0] switch_next;
  always_comb begin
    park_next   = '0;
    switch_next = '0;
    unique case (group)
      5'd0: begin
        switch_next[CalB2A] = 1'b1;
        park_next[ParkB2]   = 1'b1;
      end
      5'd1: begin
        switch_next[CalB3A] = 1'b1;
        switch_next[CalB2B] = 1'b1;
        park_next[ParkB3]   = 1'b1;
        park_next[ParkB2]   = 1'b1;
      end
      default: begin
        switch_next[group - 5'd2] = 1'b1;
        switch_next[CalB3B]       = 1'b1;
        switch_next[CalB2B]       = 1'b1;
        park_next[group - 5'd2]   = 1'b1;
        park_next[ParkB3]         = 1'b1;
        park_next[ParkB2]         = 1'b1;
      end
    endcase
    switch_next[CalRef] = 1'b1;
    park_next[ParkRef]  = 1'b1;
  end

  always_ff @(posedge clk or negedge clear_n)
    if (!clear_n) begin
      park       <= '0;
      cal_switch <= '0;
    end else begin
      park       <= park_on ? park_next : '0;
      cal_switch <= connect_on ? switch_next : '0;
    end

endmodule

// Front end and calibration engine for d_cosim
`timescale 1ns / 1ps

// d_cosim takes the leftmost element of a vector as its connection 0, so every
// vector is declared [0:N-1] and element k is connection k. Both blocks sit in
// one wrapper because a deck may not run two Icarus instances.
// ivlng passes at most 32 bits a port, so the outputs leave through ports of 32 in
// turn: connection 32 j + k is element k of port j.
module logic_cosim (
  input  wire [0:26] pins,
  output wire [0:31] lines0,
  output wire [0:31] lines1,
  output wire [0:31] lines2,
  output wire [0:31] lines3,
  output wire [0:31] lines4,
  output wire [0:12] lines5
);

  wire [0:172] lines;
  assign {lines0, lines1, lines2, lines3, lines4, lines5} = lines;

  wire [9:0]   code;
  wire [4:0]   trim_sel;
  wire [5:0]   trim_wdata, trim_rdata;
  wire [14:0]  seg;
  wire [3:0]   bin;
  wire [1:0]   sub;
  wire [101:0] trim;
  wire [17:0]  park;
  wire [19:0]  cal_switch;
  wire         sleep, hold, ready, cal_busy, cal_valid, chop, cmp_en;

  // Order the inputs as clk, rst_n, pd, code[0] to code[9], cal, trim_sel[0] to
  // trim_sel[4], trim_wdata[0] to trim_wdata[5], trim_we, cmp_out
  for (genvar k = 0; k < 10; k++) begin : code_pins
    assign code[k] = pins[3 + k];
  end
  for (genvar k = 0; k < 5; k++) begin : select_pins
    assign trim_sel[k] = pins[14 + k];
  end
  for (genvar k = 0; k < 6; k++) begin : data_pins
    assign trim_wdata[k] = pins[19 + k];
  end

  front_end front (
    .clk      (pins[0]),
    .rst_n    (pins[1]),
    .pd       (pins[2]),
    .code     (code),
    .cal_busy (cal_busy),
    .seg      (seg),
    .bin      (bin),
    .sub      (sub),
    .sleep    (sleep),
    .hold     (hold),
    .ready    (ready)
  );

  cal_engine engine (
    .clk        (pins[0]),
    .rst_n      (pins[1]),
    .pd         (pins[2]),
    .ready      (ready),
    .cal        (pins[13]),
    .trim_sel   (trim_sel),
    .trim_wdata (trim_wdata),
    .trim_we    (pins[25]),
    .cmp_out    (pins[26]),
    .cal_busy   (cal_busy),
    .cal_valid  (cal_valid),
    .trim_rdata (trim_rdata),
    .trim       (trim),
    .park       (park),
    .cal_switch (cal_switch),
    .chop       (chop),
    .cmp_en     (cmp_en)
  );

  // Order the outputs as seg[0] to seg[14], bin[0] to bin[3], sub[0], sub[1], sleep,
  // hold, then the engine's cal_busy to cmp_en in its own order
  for (genvar k = 0; k < 15; k++) begin : seg_lines
    assign lines[k] = seg[k];
  end
  for (genvar k = 0; k < 4; k++) begin : bin_lines
    assign lines[15 + k] = bin[k];
  end
  for (genvar k = 0; k < 2; k++) begin : sub_lines
    assign lines[19 + k] = sub[k];
  end
  assign lines[21] = sleep;
  assign lines[22] = hold;
  assign lines[23] = cal_busy;
  assign lines[24] = cal_valid;
  for (genvar k = 0; k < 6; k++) begin : read_lines
    assign lines[25 + k] = trim_rdata[k];
  end
  for (genvar k = 0; k < 102; k++) begin : trim_lines
    assign lines[31 + k] = trim[k];
  end
  for (genvar k = 0; k < 18; k++) begin : park_lines
    assign lines[133 + k] = park[k];
  end
  for (genvar k = 0; k < 20; k++) begin : switch_lines
    assign lines[151 + k] = cal_switch[k];
  end
  assign lines[171] = chop;
  assign lines[172] = cmp_en;

endmodule

// Calibration engine for d_cosim
`timescale 1ns / 1ps

// d_cosim takes the leftmost element of a vector as its connection 0, so every
// vector is declared [0:N-1] and element k is connection k.
// ivlng passes at most 32 bits a port, so the outputs leave through ports of 32 in
// turn: connection 32 j + k is element k of port j.
module cal_engine_cosim (
  input  wire [0:17] pins,
  output wire [0:31] lines0,
  output wire [0:31] lines1,
  output wire [0:31] lines2,
  output wire [0:31] lines3,
  output wire [0:21] lines4
);

  wire [0:149] lines;
  assign {lines0, lines1, lines2, lines3, lines4} = lines;

  wire [4:0]   trim_sel;
  wire [5:0]   trim_wdata, trim_rdata;
  wire [101:0] trim;
  wire [17:0]  park;
  wire [19:0]  cal_switch;
  wire         cal_busy, cal_valid, chop, cmp_en;

  // Order the inputs as clk, rst_n, pd, ready, cal, trim_sel[0] to trim_sel[4],
  // trim_wdata[0] to trim_wdata[5], trim_we, cmp_out
  for (genvar k = 0; k < 5; k++) begin : select_pins
    assign trim_sel[k] = pins[5 + k];
  end
  for (genvar k = 0; k < 6; k++) begin : data_pins
    assign trim_wdata[k] = pins[10 + k];
  end

  cal_engine routed (
    .clk        (pins[0]),
    .rst_n      (pins[1]),
    .pd         (pins[2]),
    .ready      (pins[3]),
    .cal        (pins[4]),
    .trim_sel   (trim_sel),
    .trim_wdata (trim_wdata),
    .trim_we    (pins[16]),
    .cmp_out    (pins[17]),
    .cal_busy   (cal_busy),
    .cal_valid  (cal_valid),
    .trim_rdata (trim_rdata),
    .trim       (trim),
    .park       (park),
    .cal_switch (cal_switch),
    .chop       (chop),
    .cmp_en     (cmp_en)
  );

  // Order the outputs as cal_busy, cal_valid, trim_rdata[0] to [5], trim[0] to [101],
  // park[0] to [17], cal_switch[0] to [19], chop, cmp_en
  assign lines[0] = cal_busy;
  assign lines[1] = cal_valid;
  for (genvar k = 0; k < 6; k++) begin : read_lines
    assign lines[2 + k] = trim_rdata[k];
  end
  for (genvar k = 0; k < 102; k++) begin : trim_lines
    assign lines[8 + k] = trim[k];
  end
  for (genvar k = 0; k < 18; k++) begin : park_lines
    assign lines[110 + k] = park[k];
  end
  for (genvar k = 0; k < 20; k++) begin : switch_lines
    assign lines[128 + k] = cal_switch[k];
  end
  assign lines[148] = chop;
  assign lines[149] = cmp_en;

endmodule

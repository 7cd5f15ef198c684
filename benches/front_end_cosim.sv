// Front end for d_cosim
`timescale 1ns / 1ps

// d_cosim takes the leftmost element of a vector as its connection 0, so both
// vectors are declared [0:N-1] and element k is connection k.
module front_end_cosim (
  input  wire [0:13] pins,
  output wire [0:23] lines
);

  wire [9:0]  code;
  wire [14:0] seg;
  wire [3:0]  bin;
  wire [1:0]  sub;
  wire        sleep, hold, ready;

  // Order the inputs as clk, rst_n, pd, code[0] to code[9], cal_busy
  for (genvar k = 0; k < 10; k++) begin : code_pins
    assign code[k] = pins[3 + k];
  end

  front_end routed (
    .clk      (pins[0]),
    .rst_n    (pins[1]),
    .pd       (pins[2]),
    .code     (code),
    .cal_busy (pins[13]),
    .seg      (seg),
    .bin      (bin),
    .sub      (sub),
    .sleep    (sleep),
    .hold     (hold),
    .ready    (ready)
  );

  // Order the outputs as seg[0] to seg[14], bin[0] to bin[3], sub[0], sub[1], sleep, hold, ready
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
  assign lines[23] = ready;

endmodule

// Front end for d_cosim
`timescale 1ns / 1ps

// d_cosim takes the leftmost element of a vector as its connection 0, so both
// vectors are declared [0:N-1] and element k is connection k.
module front_end_cosim (
  input  wire [0:10] pins,
  output wire [0:20] lines
);

  wire [7:0]  code;
  wire [14:0] seg;
  wire [3:0]  bin;
  wire        sleep, hold;

  // Order the inputs as clk, rst_n, pd, code[0] to code[7]
  for (genvar k = 0; k < 8; k++) begin : code_pins
    assign code[k] = pins[3 + k];
  end

  front_end routed (
    .clk   (pins[0]),
    .rst_n (pins[1]),
    .pd    (pins[2]),
    .code  (code),
    .seg   (seg),
    .bin   (bin),
    .sleep (sleep),
    .hold  (hold)
  );

  // Order the outputs as seg[0] to seg[14], bin[0] to bin[3], sleep, hold
  for (genvar k = 0; k < 15; k++) begin : seg_lines
    assign lines[k] = seg[k];
  end
  for (genvar k = 0; k < 4; k++) begin : bin_lines
    assign lines[15 + k] = bin[k];
  end
  assign lines[19] = sleep;
  assign lines[20] = hold;

endmodule

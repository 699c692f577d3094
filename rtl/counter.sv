`timescale 1ns/1ps

module counter (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       dec,
  output logic [7:0] code
);

  // enable is kept apart so that the clock passes a single gate that stays still once dec is high;
  // merged into one cone, the clock toggles an inner gate for the rest of the frame
  (* keep *) logic enable;
  logic gated_clock;
  logic full;

  assign enable = rst_n & ~dec;
  assign gated_clock = clk & enable;
  assign full = &code;

  // stage 0 holds at full scale through its d input, so saturation never gates the clock
  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n)
      code[0] <= 1'b0;
    else
      code[0] <= ~code[0] | full;

  // ripple stages
  for (genvar i = 1; i < 8; i++) begin : stage
    always_ff @(negedge code[i-1] or negedge rst_n)
      if (!rst_n)
        code[i] <= 1'b0;
      else
        code[i] <= ~code[i];
  end

endmodule

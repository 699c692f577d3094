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
  logic next;

  assign enable = rst_n & ~dec;
  assign gated_clock = clk & enable;

  // full leaves out code[0], so next cannot glitch while code[0] rises to full scale
  assign full = &code[7:1];
  assign next = ~code[0] | full;

  // stage 0 holds at full scale through its d input, so saturation never gates the clock
  always_ff @(posedge gated_clock or negedge rst_n)
    if (!rst_n)
      code[0] <= 1'b0;
    else
      code[0] <= next;

  // next rises exactly where code[0] falls below full scale, so it clocks stage 1 and stage 0 needs
  // no inverted output
  always_ff @(posedge next or negedge rst_n)
    if (!rst_n)
      code[1] <= 1'b0;
    else
      code[1] <= ~code[1];

  // ripple stages
  for (genvar i = 2; i < 8; i++) begin : stage
    always_ff @(negedge code[i-1] or negedge rst_n)
      if (!rst_n)
        code[i] <= 1'b0;
      else
        code[i] <= ~code[i];
  end

endmodule

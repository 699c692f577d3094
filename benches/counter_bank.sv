`timescale 1ns/1ps

// five counters of the transfer bench in one icarus run, because a second
// d_cosim instance in the same ngspice run cannot start its own simulation
module counter_bank (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  dec,
  output logic [39:0] codes
);

  for (genvar pixel = 0; pixel < 5; pixel++) begin : pixels
    counter counter (.clk(clk), .rst_n(rst_n), .dec(dec[pixel]), .code(codes[8*pixel +: 8]));
  end

endmodule

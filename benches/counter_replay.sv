`timescale 1ps/1ps

// the transfer bench's five counters replayed in icarus from the decision times
// of the transistor run, with the frame's clock and rst_n
module counter_replay;

  localparam longint PERIOD = 31250;
  localparam longint WINDOW = 256 * PERIOD;

  longint t0;
  longint decision [1:5];
  logic clk;
  logic rst_n;
  logic [4:0] dec;
  logic [39:0] codes;

  counter_bank bank (.clk(clk), .rst_n(rst_n), .dec(dec), .codes(codes));

  longint value;

  initial begin
    if (!$value$plusargs("t0=%d", t0)) $fatal(1, "missing +t0");
    if (t0 <= PERIOD) $fatal(1, "t0 too early");
    for (int pixel = 1; pixel <= 5; pixel++) begin
      if (!$value$plusargs($sformatf("dec%0d=%%d", pixel), value)) $fatal(1, "missing +dec%0d", pixel);
      decision[pixel] = value;
    end
  end

  // clock falls at t0 + k * PERIOD and rises half a period later
  initial begin
    clk = 0;
    #1;
    #(t0 - 1);
    forever begin
      #(PERIOD / 2) clk = 1;
      #(PERIOD / 2) clk = 0;
    end
  end

  // rst_n released a quarter period after t0, as in the frame
  initial begin
    rst_n = 1;
    #1 rst_n = 0;
    #(t0 + PERIOD / 4 - 1) rst_n = 1;
  end

  for (genvar pixel = 1; pixel <= 5; pixel++) begin : decisions
    initial begin
      dec[pixel-1] = 0;
      #1;
      #(decision[pixel] - 1) dec[pixel-1] = 1;
    end
  end

  initial begin
    #1;
    #(t0 + WINDOW - 101);
    for (int pixel = 0; pixel < 5; pixel++)
      $display("code_%0d = %0d", pixel + 1, codes[8*pixel +: 8]);
    $finish;
  end

endmodule

`timescale 1ns/1ps

module reset_tb;

  localparam real PERIOD = 31.25;

  // every input is x at power-up until driven
  logic clk;
  logic rst_n;
  logic dec;
  wire [7:0] code;

  counter dut (.clk(clk), .rst_n(rst_n), .dec(dec), .code(code));

  string results_path;
  int results;
  bit after_reset = 1'b0;
  bit unknown [8];
  int total = 0;

  task automatic look(input string when);
    if (!after_reset) return;
    for (int position = 0; position < 8; position++)
      if (code[position] !== 1'b0 && code[position] !== 1'b1 && !unknown[position]) begin
        unknown[position] = 1'b1;
        $fdisplay(results, "UNKNOWN code[%0d] = %b %s at %0.3f ns", position, code[position], when, $realtime);
      end
  endtask

  always @(code) look("on a change");
  always @(negedge clk) look("at a falling clock edge");

  // controls move a quarter period after a falling clock edge, in the low phase
  task automatic low_phase(input int periods);
    repeat (periods) @(negedge clk);
    #(PERIOD / 4);
  endtask

  initial begin
    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "missing +results=PATH");
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "cannot write %s", results_path);

    // clock first, then dec, while rst_n is still x
    #1 clk = 1'b0;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none
    #40 dec = 1'b0;
    #30 rst_n = 1'b0;
    #0.001 after_reset = 1'b1;
    look("just after rst_n fell");

    low_phase(4);
    look("in reset");
    rst_n = 1'b1;

    // past a full count, then stopped by dec
    low_phase(300);
    dec = 1'b1;
    low_phase(5);
    rst_n = 1'b0;
    #0.001 look("reset while decided");
    low_phase(1);
    dec = 1'b0;
    low_phase(1);
    rst_n = 1'b1;

    // reset asserted in mid-count, in the high phase
    low_phase(40);
    #(PERIOD / 2);
    rst_n = 1'b0;
    #0.001 look("reset in the high phase");
    low_phase(2);
    rst_n = 1'b1;
    low_phase(20);

    foreach (unknown[position]) total += unknown[position];
    $fdisplay(results, "unknown_outputs = %0d", total);
    $fclose(results);
    $finish(0);
  end

endmodule

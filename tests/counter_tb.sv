`timescale 1ns/1ps

module counter_tb;

  localparam real PERIOD = 31.25;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic dec = 1'b0;
  logic [7:0] code;
  logic reset_seen = 1'b0;
  int checks = 0;
  int failures = 0;
  int edges[] = '{0, 1, 2, 37, 127, 128, 254, 255, 256, 300};

  counter dut (.clk(clk), .rst_n(rst_n), .dec(dec), .code(code));

  task automatic expect_code(input int expected, input string what);
    checks++;
    if ($isunknown(code) || code !== 8'(expected)) begin
      failures++;
      $display("FAIL %s: code %b, expected %0d", what, code, expected);
    end
  endtask

  task automatic pulses(input int count);
    repeat (count) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
    end
  endtask

  // controls change a quarter period after a falling clock edge; at the edge itself the zero-delay gate races
  task automatic settle();
    #(PERIOD / 4);
  endtask

  task automatic restart();
    settle();
    rst_n = 1'b0;
    dec = 1'b0;
    #1 expect_code(0, "asynchronous clear");
    pulses(2);
    expect_code(0, "held in reset");
    settle();
    rst_n = 1'b1;
    reset_seen = 1'b1;
  endtask

  always @(code)
    if (reset_seen && $isunknown(code)) begin
      failures++;
      $display("FAIL unknown code %b at %0t", code, $time);
    end

  initial begin
    foreach (edges[i]) begin
      restart();
      pulses(edges[i]);
      expect_code(edges[i] < 255 ? edges[i] : 255, $sformatf("%0d edges", edges[i]));
    end

    restart();
    pulses(100);
    settle();
    dec = 1'b1;
    pulses(20);
    expect_code(100, "stopped by dec");

    // dec rising while clk is high cuts the gated pulse short but keeps its edge
    restart();
    pulses(50);
    #(PERIOD / 2) clk = 1'b1;
    #(PERIOD / 4) dec = 1'b1;
    #(PERIOD / 4) clk = 1'b0;
    expect_code(51, "dec during high clock");
    pulses(10);
    expect_code(51, "held after dec");
    settle();
    dec = 1'b0;
    pulses(5);
    expect_code(56, "counting again after dec falls");

    restart();
    pulses(200);
    settle();
    rst_n = 1'b0;
    #1 expect_code(0, "clear in mid count");
    rst_n = 1'b1;
    pulses(3);
    expect_code(3, "count after mid-count clear");

    $display("checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule

`timescale 1ns/1ps

// five models of the channel on the transfer bench's frame; pixel 3 converts at mid-scale
module model_transfer;

  `include "needle_pixel_params.svh"

  localparam real PERIOD = 31.25;
  localparam real T0 = 2000.0;
  localparam real FRAME = 10000.0;
  localparam int MIDSCALE = 3;

  logic clk;
  logic rst_n;
  logic rst_b;

  for (genvar pixel = 1; pixel <= 5; pixel++) begin : pixels
    real photocurrent;
    real supply_current;
    real decision_ns;
    real energy;
    real last_ns;
    real last_current;
    logic dec;
    logic [7:0] code;

    needle_pixel_model channel (
      .clk(clk), .rst_n(rst_n), .rst_b(rst_b), .photocurrent(photocurrent),
      .dec(dec), .code(code), .supply_current(supply_current));

    initial begin
      if (!$value$plusargs($sformatf("iph%0d=%%f", pixel), photocurrent))
        $fatal(1, "missing +iph%0d", pixel);
      decision_ns = -1.0;
      energy = 0.0;
      last_ns = FRAME;
      last_current = 0.0;
    end

    always @(posedge dec)
      if ($realtime < FRAME) decision_ns = $realtime - T0;

    // analog-rail energy over the second frame
    initial #(FRAME) last_current = supply_current;

    always @(supply_current)
      if ($realtime > FRAME) begin
        energy += last_current * VDDA * ($realtime - last_ns) * 1e-9;
        last_ns = $realtime;
        last_current = supply_current;
      end

    // codes at the end of the first frame's window, power at the end of the second frame
    initial begin
      #(FRAME - 100 + 0.001 * pixel);
      $display("model_code_%0d = %0d", pixel, code);
      $display("model_decision_%0d_ns = %.4f", pixel, decision_ns);
      #(FRAME + 100);
      energy += last_current * VDDA * ($realtime - last_ns) * 1e-9;
      if (pixel == MIDSCALE)
        $display("model_power_uw = %.6f", energy / (FRAME * 1e-9) * 1e6);
    end
  end

  // clock rises at (k + 1/2) periods; t0 falls on a clock fall
  initial begin
    clk = 0;
    forever begin
      #(PERIOD / 2) clk = 1;
      #(PERIOD / 2) clk = 0;
    end
  end

  // in reset until t0, then from 1 us to 2 us of each frame; rst_n rises a quarter period after rst_b
  initial begin
    rst_b = 0;
    rst_n = 1;
    #1000 rst_n = 0;
    #1000 rst_b = 1;
    #(PERIOD / 4) rst_n = 1;
    forever begin
      #(FRAME - 1000 - PERIOD / 4) begin
        rst_b = 0;
        rst_n = 0;
      end
      #1000 rst_b = 1;
      #(PERIOD / 4) rst_n = 1;
    end
  end

  initial #(2 * FRAME + 200) $finish;

endmodule

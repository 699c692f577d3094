`timescale 1ns/1ps

module logic_tb;

  `include "needle_pixel_params.svh"

  localparam real PERIOD = 31.25;
  localparam real FRAME = 10000.0;
  localparam real LONG_FRAME = 40000.0;
  localparam real RESET_START = 1000.0;
  localparam real T0 = 2000.0;
  localparam real RELEASE = T0 + PERIOD / 4;
  localparam real READ_BEFORE_END = 1.0;
  localparam int FULL = 255;

  // a decision this close to a rising clock edge may count that edge or not
  localparam real COINCIDENCE = 0.005;

  logic clk = 1'b0;
  logic rst_n;
  logic rst_b;
  real photocurrent = 0.0;
  wire dec;
  wire [7:0] code;
  real supply_current;

  needle_pixel_model dut (
    .clk(clk), .rst_n(rst_n), .rst_b(rst_b), .photocurrent(photocurrent),
    .dec(dec), .code(code), .supply_current(supply_current)
  );

  string results_path;
  int results;
  int frames = 0;
  int checks = 0;
  int failures = 0;
  bit reached [0:FULL];
  int bright_floor;
  int codes_reached = 0;

  // coincidence frames: offsets in ns from the rising edge of the given index
  int coincident_edges [4] = '{0, 127, 254, 255};
  real offsets [7] = '{-0.005, -0.002, -0.001, 0.0, 0.001, 0.002, 0.005};

  real edges [$];
  real decision = -1.0;
  real count_start = 0.0;
  int previous_code = 0;

  // clock falls at every multiple of the period, so t0 of every frame is a falling edge
  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) edges.push_back($realtime);

  always @(posedge dec)
    if (decision < 0.0) decision = $realtime;

  // until the decision, the code a quarter period after each rising edge is the edges counted so far
  always @(posedge clk) begin
    #(PERIOD / 4);
    if (rst_n === 1'b1 && decision < 0.0 && $realtime > count_start && edges.size() > 0)
      if (code !== 8'(saturate(edges_in(count_start, $realtime))))
        fail($sformatf("code %b while counting, %0d edges since the release at %0.3f ns", code,
                       edges_in(count_start, $realtime), $realtime));
  end

  // a count sampled at each falling edge may never fall while rst_n is high
  always @(negedge clk)
    if (!rst_n)
      previous_code = 0;
    else if ($isunknown(code) || int'(code) < previous_code) begin
      failures++;
      $fdisplay(results, "FAIL frame %0d: code fell from %0d to %b at %0.3f ns", frames, previous_code, code, $realtime);
      previous_code = 0;
    end else
      previous_code = int'(code);

  task automatic fail(input string what);
    failures++;
    $fdisplay(results, "FAIL frame %0d: %s", frames, what);
  endtask

  // the model's comparator: threshold, and delay linear in log(slope) between its table's points
  localparam real THRESHOLD = VREF + OFFSET;
  real table_slopes [7] = '{DELAY_SLOPE_0, DELAY_SLOPE_1, DELAY_SLOPE_2, DELAY_SLOPE_3, DELAY_SLOPE_4, DELAY_SLOPE_5, DELAY_SLOPE_6};
  real table_delays [7] = '{DELAY_0, DELAY_1, DELAY_2, DELAY_3, DELAY_4, DELAY_5, DELAY_6};

  function automatic real delay_ns(input real slope);
    if (slope <= table_slopes[0]) return table_delays[0];
    for (int index = 1; index < 7; index++)
      if (slope <= table_slopes[index])
        return table_delays[index - 1] + (table_delays[index] - table_delays[index - 1])
               * $ln(slope / table_slopes[index - 1]) / $ln(table_slopes[index] / table_slopes[index - 1]);
    return table_delays[6];
  endfunction

  function automatic real slope_for(input real integration_ns);
    return (V_RST - THRESHOLD) / integration_ns * 1e3;
  endfunction

  function automatic real computed_code(input real current);
    real integration;
    integration = C_PD * (V_RST - THRESHOLD) / current * 1e9;
    return (integration + delay_ns(slope_for(integration))) / PERIOD;
  endfunction

  // photocurrent whose decision lands at a chosen time after t0
  function automatic real current_for(input real decision_ns);
    real integration;
    integration = decision_ns - delay_ns(table_slopes[6]);
    repeat (8) integration = decision_ns - delay_ns(slope_for(integration));
    return C_PD * (V_RST - THRESHOLD) / (integration * 1e-9);
  endfunction

  function automatic int edges_in(input real start, input real stop, input bit closed = 1'b0);
    int count = 0;
    foreach (edges[i])
      if (closed ? edges[i] >= start && edges[i] <= stop : edges[i] > start && edges[i] < stop) count++;
    return count;
  endfunction

  function automatic int saturate(input int count);
    return count > FULL ? FULL : count;
  endfunction

  // the code against the edges counted here between the release of rst_n and the decision
  task automatic judge(input string what, input real current, input real read_time);
    int sure, unsure, low, high;
    checks++;
    if (decision > count_start && decision < read_time) begin
      sure = edges_in(count_start, decision - COINCIDENCE);
      unsure = edges_in(decision - COINCIDENCE, decision + COINCIDENCE, 1'b1);
    end else if (decision >= 0.0 && decision <= count_start) begin
      sure = 0;
      unsure = 0;
    end else begin
      sure = edges_in(count_start, read_time);
      unsure = 0;
    end
    low = saturate(sure);
    high = saturate(sure + unsure);
    if ($isunknown(code) || code < low || code > high) begin
      fail($sformatf("%s: code %b, edges counted %0d to %0d", what, code, low, high));
      return;
    end
    if (current > 0.0 && (real'(code) - computed_code(current) > 1.0 || computed_code(current) - real'(code) > 1.0)) begin
      fail($sformatf("%s: code %0d, computed %0.2f from %0.4g A", what, code, computed_code(current), current));
      return;
    end
    reached[code] = 1'b1;
  endtask

  task automatic wait_until(input real moment);
    if (moment < $realtime) $fatal(1, "frame step at %0t is already past", moment);
    #(moment - $realtime);
  endtask

  // one frame from its start: reset from 1 us to t0, rst_n released a quarter period after t0 as the
  // transistor frame does, an optional decision forced on dec and an optional rst_n pulse in mid-count
  task automatic frame(input string what, input real current, input real forced_at = -1.0,
                       input real reset_at = -1.0, input real reset_for = 0.0, input real length = FRAME);
    real start;
    start = $realtime;
    frames++;

    wait_until(start + RESET_START);
    rst_b = 1'b0;
    rst_n = 1'b0;
    photocurrent = current;
    #1;
    if (code !== 8'd0) fail($sformatf("%s: code %b in reset", what, code));

    wait_until(start + T0);
    edges.delete();
    decision = -1.0;
    count_start = start + RELEASE;
    rst_b = 1'b1;
    fork
      begin
        wait_until(start + RELEASE);
        rst_n = 1'b1;
      end
      if (forced_at >= 0.0) begin
        wait_until(start + T0 + forced_at);
        force dut.dec = 1'b1;
      end
      if (reset_at >= 0.0) begin
        wait_until(start + T0 + reset_at);
        rst_n = 1'b0;
        #0.001;
        if (code !== 8'd0) fail($sformatf("%s: code %b just after rst_n fell", what, code));
        wait_until(start + T0 + reset_at + reset_for - 0.001);
        if (code !== 8'd0) fail($sformatf("%s: code %b before rst_n rose", what, code));
        #0.001;
        rst_n = 1'b1;
        count_start = $realtime;
      end
    join

    wait_until(start + length - READ_BEFORE_END);
    judge(what, reset_at < 0.0 ? current : 0.0, $realtime);
    if (forced_at >= 0.0) begin
      force dut.dec = 1'b0;
      release dut.dec;
    end
    wait_until(start + length);
  endtask

  initial begin
    real low, high, fast_delay;

    if (DELAY_POINTS != 7) $fatal(1, "the bench reads a delay table of 7 points, not %0d", DELAY_POINTS);
    if (!$value$plusargs("results=%s", results_path)) $fatal(1, "missing +results=PATH");
    results = $fopen(results_path, "w");
    if (results == 0) $fatal(1, "cannot write %s", results_path);

    // in reset from power-up; an edge from x is needed for the flops to clear
    rst_n = 1'b0;
    rst_b = 1'b0;

    // dark frames first
    frame("dark", 0.0);
    frame("long dark", 0.0, .length(LONG_FRAME));

    // light across the codes; below the floor the delay alone passes an edge
    fast_delay = delay_ns(table_slopes[6]);
    bright_floor = -1;
    for (int target = 0; target <= FULL; target++) begin
      low = (target - 0.5) * PERIOD;
      high = (target + 0.5) * PERIOD;
      if (low < fast_delay) low = fast_delay;
      if (high - low < PERIOD / 4) continue;
      if (bright_floor < 0) bright_floor = target;
      frame($sformatf("light for %0d", target), current_for((low + high) / 2));
    end
    $fdisplay(results, "bright_floor_code = %0d", bright_floor);

    // codes below the floor, with dec driven by the bench in a dark frame
    for (int target = 0; target < bright_floor; target++)
      frame($sformatf("forced %0d", target), 0.0, .forced_at(target * PERIOD));

    // decisions on a rising clock edge and a few ps either side
    foreach (coincident_edges[i])
      foreach (offsets[j])
        frame($sformatf("forced %0.3f ns from edge %0d", offsets[j], coincident_edges[i]), 0.0,
              .forced_at((coincident_edges[i] + 0.5) * PERIOD + offsets[j]));

    // rst_n asserted in mid-count, in the clock's low and high phases
    frame("reset in low phase", current_for(200 * PERIOD), .reset_at(100.25 * PERIOD), .reset_for(10 * PERIOD));
    frame("reset in high phase", current_for(200 * PERIOD), .reset_at(100.75 * PERIOD), .reset_for(9.5 * PERIOD));
    frame("dark reset", 0.0, .reset_at(60.25 * PERIOD), .reset_for(3 * PERIOD));
    frame("reset after decision", 0.0, .forced_at(40 * PERIOD), .reset_at(80.25 * PERIOD), .reset_for(PERIOD));
    frame("dark after all", 0.0);

    for (int value = 0; value <= FULL; value++)
      if (reached[value])
        codes_reached++;
      else
        fail($sformatf("code %0d never reached", value));

    $fdisplay(results, "codes_reached = %0d", codes_reached);
    $fdisplay(results, "failures = %0d", failures);
    $fdisplay(results, "checks = %0d", checks);
    $fclose(results);
    $finish(0);
  end

endmodule

`timescale 1ns/1ps

module needle_pixel_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       rst_b,
  input  real        photocurrent,  // A
  output logic       dec,
  output logic [7:0] code,
  output real        supply_current  // A, analog rail
);

  `include "needle_pixel_params.svh"

  // pd is advanced at every event and at least once a step
  localparam real STEP_NS = 5.0;
  localparam real THRESHOLD = VREF + OFFSET;

  real pd;
  real current;
  real recharge_rate;   // V/ns while pd recovers at reset
  real recharge;        // A
  real last_ns;
  real crossing_ns;
  real decision_ns;
  logic resetting;
  logic armed;

  event crossed;
  event recovering;

  // delay table, slopes in V/us and delays in ns
  function automatic real table_slope(input int index);
    case (index)
      0: return DELAY_SLOPE_0;
      1: return DELAY_SLOPE_1;
      2: return DELAY_SLOPE_2;
      3: return DELAY_SLOPE_3;
      4: return DELAY_SLOPE_4;
      5: return DELAY_SLOPE_5;
      default: return DELAY_SLOPE_6;
    endcase
  endfunction

  function automatic real table_delay(input int index);
    case (index)
      0: return DELAY_0;
      1: return DELAY_1;
      2: return DELAY_2;
      3: return DELAY_3;
      4: return DELAY_4;
      5: return DELAY_5;
      default: return DELAY_6;
    endcase
  endfunction

  // t_d(slope), linear in log(slope) between the measured points and held beyond them
  function automatic real decision_delay(input real slope_v_per_us);
    real fraction;
    if (slope_v_per_us <= table_slope(0))
      return table_delay(0);
    for (int index = 1; index < DELAY_POINTS; index++)
      if (slope_v_per_us <= table_slope(index)) begin
        fraction = $ln(slope_v_per_us / table_slope(index - 1)) / $ln(table_slope(index) / table_slope(index - 1));
        return table_delay(index - 1) + fraction * (table_delay(index) - table_delay(index - 1));
      end
    return table_delay(DELAY_POINTS - 1);
  endfunction

  // photodiode over the time since the last update, with rst_b and the photocurrent held over it
  task automatic advance();
    real elapsed_ns;
    real previous;
    real slope;  // V/ns
    elapsed_ns = $realtime - last_ns;
    last_ns = $realtime;
    previous = pd;
    if (resetting) begin
      pd = pd + recharge_rate * elapsed_ns;
      if (pd > V_RST) pd = V_RST;
    end else begin
      slope = current / C_PD * 1e-9;
      pd = pd - slope * elapsed_ns;
      if (pd < V_CLAMP) pd = V_CLAMP;
      if (armed && previous >= THRESHOLD && pd < THRESHOLD) begin
        crossing_ns = last_ns - elapsed_ns + (previous - THRESHOLD) / slope;
        decision_ns = crossing_ns + decision_delay(slope * 1e3);
        -> crossed;
      end
    end
    current = photocurrent;
    resetting = (rst_b === 1'b0);
  endtask

  initial begin
    if (DELAY_POINTS != 7) $fatal(1, "the delay table must have 7 points, not %0d", DELAY_POINTS);
    pd = V_RST;
    current = 0.0;
    recharge_rate = 0.0;
    recharge = 0.0;
    last_ns = 0.0;
    resetting = 1'b0;
    armed = 1'b1;
    dec = 1'b0;
  end

  always #(STEP_NS) advance();

  always @(photocurrent) advance();

  // reset: pd recovers to V_RST within RESET_NS and draws C_RESET dV from the analog rail
  always @(negedge rst_b) begin
    advance();
    disable decision;
    armed = 1'b1;
    dec = 1'b0;
    recharge_rate = (V_RST - pd) / RESET_NS;
    recharge = C_RESET * recharge_rate * 1e9;
    -> recovering;
  end

  always @(recovering) begin : recovery
    #(RESET_NS) begin
      advance();
      recharge = 0.0;
    end
  end

  always @(posedge rst_b) begin
    advance();
    disable recovery;
    pd = V_RST;
    recharge = 0.0;
  end

  // the comparator decides t_d after pd crosses the threshold, and its tail is cut
  always @(crossed) begin : decision
    #(decision_ns - $realtime) begin
      dec = 1'b1;
      armed = 1'b0;
    end
  end

  always @* supply_current = (armed ? I_ARMED : I_DECIDED) + I_REFERENCE + recharge;

  counter counter (.clk(clk), .rst_n(rst_n), .dec(dec), .code(code));

endmodule

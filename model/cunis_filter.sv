// Real-number model of the CUNIS channel: SC network, OTA, trim DAC and comparator.

`timescale 1ns / 1ps

module cunis_filter #(
  // Defaults are the model bench's figures at tt on the extracted core.
  // CAPACITORS
  parameter real C1 = 1.0e-12,        // input
  parameter real C2 = 5.0e-12,        // integrating
  parameter real C3 = 0.6667e-12,     // damping
  parameter real CP_INTEGRATE = 0.259e-12,  // summing node to ground in phi2, top plates included
  parameter real CP_HOLD = 0.177e-12,       // summing node to ground in phi1
  parameter real COUT = 1.79e-12,     // fixed load on vout, bench load included

  // OTA
  parameter real GAIN = 3750.0,       // DC gain at vout = vref
  parameter real BOW2 = 0.0,          // input for vout, square and cube terms (1/V, 1/V^2)
  parameter real BOW3 = 0.0,
  parameter real GM = 1.094e-3,
  parameter real IOUT = 52.6e-6,      // output current at full slew
  parameter real VOUT_MIN = 0.011,    // output limits with 50 mV of input
  parameter real VOUT_MAX = 1.756,

  // OFFSET AND TRIM, REFERRED TO THE OTA INPUT
  parameter real PRETRIM = 0.0,       // at the reset code 32
  parameter real STEP = 0.319e-3,     // per code, raising the code raises vout
  parameter real CAL_UNIT = -0.159e-3, // added while cal_en is high

  // SWITCH CHARGE ON THE SUMMING NODE, FILTER MODE
  parameter real QCYCLE = -0.033e-15, // net charge a cycle (C), pin sampling included
  parameter real QHOLD = -0.895e-15,  // left by the opening phi2 gates, taken back as phi2 closes

  // CALIBRATION MODE
  parameter real RTIE = 76.21,
  parameter real COMP_OFFSET = 0.0,   // comparator, at vout

  // CLOCK PHASES
  parameter real NONOVERLAP = 5.25    // ns lost from each phase, read from the integrating phase
) (
  input  logic       clk,
  input  real        vin,
  input  real        vref,
  input  logic [5:0] trim,
  input  logic       cal_en,
  input  logic       out_rst,
  input  logic       comp_clk,
  output real        vout,
  output logic       comp_out
);

  // DERIVED CONSTANTS
  localparam real CTOTAL = C1 + C2 + C3 + CP_INTEGRATE;  // summing node while integrating
  localparam real CHOLD = C2 + CP_HOLD;                  // summing node while holding
  localparam real LOAD_INTEGRATE = COUT + (C2 + C3) * (C1 + CP_INTEGRATE) / CTOTAL;
  localparam real LOAD_HOLD = COUT + C2 * CP_HOLD / CHOLD;
  localparam real TAU_INTEGRATE = LOAD_INTEGRATE * CTOTAL / ((C2 + C3) * GM);
  localparam real TAU_HOLD = LOAD_HOLD * CHOLD / (C2 * GM);
  localparam real LOAD_CAL = COUT + C2 * (1.0 + GM * RTIE);
  localparam real TAU_CAL = GAIN * LOAD_CAL / GM;

  // STATE
  // y is vout and e the summing node, both against vref. charge is the charge of the island on
  // the summing node, every plate taken against vref.
  real  y = 0.0;
  real  e;
  real  charge = 0.0;
  real  last_edge = 0.0;
  real  elapsed;
  logic was_cal = 1'b0;

  assign vout = vref + y;

  function automatic real offset();
    return PRETRIM + (real'(trim) - 32.0) * STEP + (cal_en ? CAL_UNIT : 0.0);
  endfunction

  // First-order settling toward target over time t (s), slew-limited at IOUT into load.
  function automatic real settle(input real start, input real target, input real tau,
                                 input real load, input real t);
    real rate, distance, slewing;
    rate = IOUT / load;
    distance = target - start;
    if ((distance > 0.0 ? distance : -distance) <= rate * tau)
      return target - distance * $exp(-t / tau);
    slewing = ((distance > 0.0 ? distance : -distance) - rate * tau) / rate;
    if (slewing >= t)
      return start + (distance > 0.0 ? rate * t : -rate * t);
    return target - (distance > 0.0 ? rate * tau : -rate * tau) * $exp(-(t - slewing) / tau);
  endfunction

  function automatic real clip(input real value);
    if (value < VOUT_MIN - vref) return VOUT_MIN - vref;
    if (value > VOUT_MAX - vref) return VOUT_MAX - vref;
    return value;
  endfunction

  // OTA input that holds vout at vref + y, offset aside
  function automatic real drive(input real y);
    return y / GAIN + BOW2 * y * y + BOW3 * y * y * y;
  endfunction

  // Output at which the OTA balances the island: e = (charge + feedback y) / island and
  // e = offset - drive(y). Newton's method from the linear answer.
  function automatic real balance(input real feedback, input real island);
    real y, slope;
    y = (offset() - charge / island) / (feedback / island + 1.0 / GAIN);
    repeat (6) begin
      slope = feedback / island + 1.0 / GAIN + 2.0 * BOW2 * y + 3.0 * BOW3 * y * y;
      y = y - ((charge + feedback * y) / island + drive(y) - offset()) / slope;
    end
    return y;
  endfunction

  // PHASES
  // Each clock edge closes the half period before it. Clock high is phi1 (hold, C1 samples vin),
  // clock low is phi2 (C1 and C3 on the summing node).
  always @(clk) begin
    elapsed = ($realtime - last_edge) * 1.0e-9;
    last_edge = $realtime;

    if (cal_en) begin
      if (out_rst)
        y = 0.0;
      else
        y = clip(settle(y, GAIN * offset(), TAU_CAL, LOAD_CAL, elapsed));
      was_cal = 1'b1;
    end else begin
      // the island forms as the tie opens, with C2 as out_rst left it
      if (was_cal) begin
        charge = -C2 * y;
        was_cal = 1'b0;
      end
      if (clk) begin
        // end of phi2, then C1, C3 and the top plates leave with their charge, and the opening
        // gates leave theirs
        y = clip(settle(y, balance(C2 + C3, CTOTAL), TAU_INTEGRATE, LOAD_INTEGRATE,
                        elapsed - NONOVERLAP * 1.0e-9));
        e = (charge + (C2 + C3) * y) / CTOTAL;
        charge = charge - (C1 + CP_INTEGRATE - CP_HOLD) * e - C3 * (e - y) + QHOLD;
      end else begin
        // end of phi1, then C1 brings its sample of vin, C3 comes empty and the closing gates
        // bring the rest of the cycle's charge
        y = clip(settle(y, balance(C2, CHOLD), TAU_HOLD, LOAD_HOLD,
                        elapsed - NONOVERLAP * 1.0e-9));
        charge = charge - C1 * (vin - vref) + QCYCLE - QHOLD;
      end
    end
  end

  // COMPARATOR
  always @(posedge comp_clk)
    comp_out <= (vout > vref + COMP_OFFSET);

  initial comp_out = 1'b0;

endmodule

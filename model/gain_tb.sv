// Filter-mode offset of the model at the reset code, then its DC gain between the two ends of the
// input range.

`timescale 1ns / 1ps

module gain_tb;

  parameter real C1 = 1.0e-12;
  parameter real C2 = 5.0e-12;
  parameter real C3 = 0.667e-12;
  parameter real CP_INTEGRATE = 0.2e-12;
  parameter real CP_HOLD = 0.15e-12;
  parameter real COUT = 1.9e-12;
  parameter real GAIN = 3600.0;
  parameter real BOW2 = 0.0;
  parameter real BOW3 = 0.0;
  parameter real GM = 1.15e-3;
  parameter real IOUT = 80.0e-6;
  parameter real VOUT_MIN = 0.15;
  parameter real VOUT_MAX = 1.6;
  parameter real PRETRIM = 0.0;
  parameter real STEP = 0.32e-3;
  parameter real CAL_UNIT = -0.16e-3;
  parameter real QCYCLE = 0.0;
  parameter real QHOLD = 0.0;
  parameter real RTIE = 230.0;
  parameter real NONOVERLAP = 2.0;
  parameter real VIN_LOW = 0.7;
  parameter real VIN_HIGH = 1.1;
  parameter integer CYCLES = 400;  // 50 time constants of the filter

  logic clk = 1'b0;
  real  vin = 0.9;
  real  vref = 0.9;
  real  vout;
  real  vout_low;
  logic comp_out;

  cunis_filter #(
    .C1(C1), .C2(C2), .C3(C3), .CP_INTEGRATE(CP_INTEGRATE), .CP_HOLD(CP_HOLD), .COUT(COUT), .GAIN(GAIN),
    .BOW2(BOW2), .BOW3(BOW3), .GM(GM), .IOUT(IOUT), .VOUT_MIN(VOUT_MIN), .VOUT_MAX(VOUT_MAX),
    .PRETRIM(PRETRIM), .STEP(STEP), .CAL_UNIT(CAL_UNIT), .QCYCLE(QCYCLE), .QHOLD(QHOLD), .RTIE(RTIE),
    .NONOVERLAP(NONOVERLAP)
  ) filter (
    .clk(clk), .vin(vin), .vref(vref), .trim(6'd32), .cal_en(1'b0), .out_rst(1'b0),
    .comp_clk(1'b0), .vout(vout), .comp_out(comp_out)
  );

  always #50 clk = ~clk;

  // The model's output changes only at clock edges, so the value after a falling edge is the one
  // that phi1 settled to, and the value after a rising edge the end of phi2.
  initial begin
    repeat (CYCLES) @(posedge clk);
    #1 $display("model.vout_phi2 = %.9f", vout);
    @(negedge clk);
    #1 $display("model.vout_phi1 = %.9f", vout);
    $display("model.vref = %.9f", vref);

    vin = VIN_LOW;
    repeat (CYCLES) @(posedge clk);
    vout_low = vout;
    vin = VIN_HIGH;
    repeat (CYCLES) @(posedge clk);
    $display("model.vout_low = %.6f", vout_low);
    $display("model.vout_high = %.6f", vout);
    $display("model.gain = %.6f", (vout - vout_low) / (VIN_HIGH - VIN_LOW));
    $finish;
  end

endmodule

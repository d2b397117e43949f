// Long records of the model with the calibration logic: trim sweep, input steps and linearity.

`timescale 1ns / 1ps

module records_channel #(
  parameter real C1 = 1.0e-12,
  parameter real C2 = 5.0e-12,
  parameter real C3 = 0.6667e-12,
  parameter real CP_INTEGRATE = 0.2e-12,
  parameter real CP_HOLD = 0.15e-12,
  parameter real COUT = 1.79e-12,
  parameter real GAIN = 3750.0,
  parameter real BOW2 = 0.0,
  parameter real BOW3 = 0.0,
  parameter real GM = 1.094e-3,
  parameter real IOUT = 52.6e-6,
  parameter real VOUT_MIN = 0.15,
  parameter real VOUT_MAX = 1.6,
  parameter real PRETRIM = 0.0,
  parameter real STEP = 0.319e-3,
  parameter real CAL_UNIT = -0.159e-3,
  parameter real QCYCLE = 0.0,
  parameter real QHOLD = 0.0,
  parameter real RTIE = 230.0,
  parameter real NONOVERLAP = 2.0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  real        vin,
  output logic [5:0] trim,
  output logic       cal_done,
  output real        vout
);

  real  vref = 0.9;
  logic cal_en, out_rst, comp_clk, comp_out;

  cunis_filter #(
    .C1(C1), .C2(C2), .C3(C3), .CP_INTEGRATE(CP_INTEGRATE), .CP_HOLD(CP_HOLD), .COUT(COUT),
    .GAIN(GAIN), .BOW2(BOW2), .BOW3(BOW3), .GM(GM), .IOUT(IOUT), .VOUT_MIN(VOUT_MIN),
    .VOUT_MAX(VOUT_MAX), .PRETRIM(PRETRIM), .STEP(STEP), .CAL_UNIT(CAL_UNIT), .QCYCLE(QCYCLE),
    .QHOLD(QHOLD), .RTIE(RTIE), .NONOVERLAP(NONOVERLAP)
  ) filter (
    .clk(clk), .vin(vin), .vref(vref), .trim(trim), .cal_en(cal_en), .out_rst(out_rst),
    .comp_clk(comp_clk), .vout(vout), .comp_out(comp_out)
  );

  cunis_cal cal (
    .clk(clk), .rst_n(rst_n), .comp_out(comp_out), .trim_load(1'b0), .trim_in(6'd0),
    .trim(trim), .cal_en(cal_en), .out_rst(out_rst), .comp_clk(comp_clk), .cal_done(cal_done)
  );

endmodule


module records_tb;

  // MODEL PARAMETERS
  parameter real C1 = 1.0e-12;
  parameter real C2 = 5.0e-12;
  parameter real C3 = 0.6667e-12;
  parameter real CP_INTEGRATE = 0.2e-12;
  parameter real CP_HOLD = 0.15e-12;
  parameter real COUT = 1.79e-12;
  parameter real GAIN = 3750.0;
  parameter real BOW2 = 0.0;
  parameter real BOW3 = 0.0;
  parameter real GM = 1.094e-3;
  parameter real IOUT = 52.6e-6;
  parameter real VOUT_MIN = 0.15;
  parameter real VOUT_MAX = 1.6;
  parameter real PRETRIM = 0.0;
  parameter real STEP = 0.319e-3;
  parameter real CAL_UNIT = -0.159e-3;
  parameter real QCYCLE = 0.0;
  parameter real QHOLD = 0.0;
  parameter real RTIE = 230.0;
  parameter real NONOVERLAP = 2.0;

  // RECORDS
  parameter integer RECORD = 0;           // 0 calibrate, 1 step, 2 linearity
  parameter real SPAN = 17.0e-3;          // pre-trim offsets either side, at the filter input
  parameter real SPACING = 0.1e-3;        // between pre-trim offsets, at the filter input
  parameter integer HOLD = 120;           // cycles at each level, 15 time constants
  parameter integer LEVELS = 41;
  parameter real VIN_LOW = 0.7;
  parameter real VIN_HIGH = 1.1;

  localparam integer CALIBRATE = 0;
  localparam integer STEP_RESPONSE = 1;
  localparam integer LINEARITY = 2;
  localparam real PERIOD = 100.0;
  localparam real VREF = 0.9;
  localparam real INPUT = (C1 + C3) / C1;  // filter input over OTA input
  localparam integer SIDE = $rtoi(SPAN / SPACING + 0.5);
  localparam integer POINTS = 2 * SIDE + 1;
  localparam integer WAIT_CYCLES = 110;    // release to cal_done at most

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  real  released_at;

  always #(PERIOD / 2.0) clk = ~clk;

  // Releases rst_n a quarter period after a rising edge, as the logic testbench does.
  task automatic release_reset();
    repeat (3) @(posedge clk);
    #(PERIOD / 4.0) rst_n = 1'b1;
    released_at = $realtime;
  endtask

  // Reads on the model come 1 ns after the rising edge, because the edge and the model's update
  // share a time step.
  task automatic next_sample();
    @(posedge clk);
    #1;
  endtask

  if (RECORD == CALIBRATE) begin : sweep

    // TRIM SWEEP
    real        done_at [POINTS];
    logic [5:0] codes [POINTS];
    real        outputs [POINTS];

    for (genvar point = 0; point < POINTS; point++) begin : channel
      localparam real OFFSET = (point - SIDE) * SPACING / INPUT;  // at the OTA input
      logic [5:0] trim;
      logic       cal_done;
      real        vout;

      records_channel #(
        .C1(C1), .C2(C2), .C3(C3), .CP_INTEGRATE(CP_INTEGRATE), .CP_HOLD(CP_HOLD), .COUT(COUT),
        .GAIN(GAIN), .BOW2(BOW2), .BOW3(BOW3), .GM(GM), .IOUT(IOUT), .VOUT_MIN(VOUT_MIN),
        .VOUT_MAX(VOUT_MAX), .PRETRIM(OFFSET), .STEP(STEP), .CAL_UNIT(CAL_UNIT), .QCYCLE(QCYCLE),
        .QHOLD(QHOLD), .RTIE(RTIE), .NONOVERLAP(NONOVERLAP)
      ) channel (
        .clk(clk), .rst_n(rst_n), .vin(VREF), .trim(trim), .cal_done(cal_done), .vout(vout)
      );

      initial done_at[point] = -1.0;

      always @(posedge cal_done) begin
        done_at[point] = $realtime;
        codes[point] = trim;
      end

      always @(vout) outputs[point] = vout;
    end

    // The offset after calibration is read at the output once every channel has settled from
    // its empty C2, and referred to the input by C1/C3.
    initial begin
      release_reset();
      repeat (WAIT_CYCLES + HOLD) next_sample();
      for (int point = 0; point < POINTS; point++) begin
        if (done_at[point] < 0.0)
          $display("calibrate %.5f none", (point - SIDE) * SPACING * 1.0e3);
        else
          $display("calibrate %.5f %0d %.6f %.2f", (point - SIDE) * SPACING * 1.0e3, codes[point],
                   (outputs[point] - VREF) * C3 / C1 * 1.0e3, (done_at[point] - released_at) / PERIOD);
      end
      $display("end %0d", POINTS);
      $finish;
    end

  end else begin : single

    // ONE CHANNEL
    real        vin = VIN_HIGH;
    logic [5:0] trim;
    logic       cal_done;
    real        vout;
    int         lines = 0;

    records_channel #(
      .C1(C1), .C2(C2), .C3(C3), .CP_INTEGRATE(CP_INTEGRATE), .CP_HOLD(CP_HOLD), .COUT(COUT),
      .GAIN(GAIN), .BOW2(BOW2), .BOW3(BOW3), .GM(GM), .IOUT(IOUT), .VOUT_MIN(VOUT_MIN),
      .VOUT_MAX(VOUT_MAX), .PRETRIM(PRETRIM), .STEP(STEP), .CAL_UNIT(CAL_UNIT), .QCYCLE(QCYCLE),
      .QHOLD(QHOLD), .RTIE(RTIE), .NONOVERLAP(NONOVERLAP)
    ) channel (
      .clk(clk), .rst_n(rst_n), .vin(vin), .trim(trim), .cal_done(cal_done), .vout(vout)
    );

    task automatic calibrate();
      release_reset();
      fork
        wait (cal_done === 1'b1);
        #(WAIT_CYCLES * PERIOD);
      join_any
      disable fork;
      if (cal_done !== 1'b1)
        $fatal(1, "no cal_done within %0d cycles of release", WAIT_CYCLES);
      #1;
      $display("done %.1f %0d %.2f", $realtime, trim, ($realtime - 1.0 - released_at) / PERIOD);
    endtask

    // Each level starts with its time and the output at that moment.
    task automatic hold_level(input real level);
      vin = level;
      $display("level %.1f %.4f %.9f", $realtime, vin, vout);
      lines++;
      repeat (HOLD) begin
        next_sample();
        $display("step %.1f %.4f %.9f", $realtime, vin, vout);
        lines++;
      end
    endtask

    initial begin
      case (RECORD)
        STEP_RESPONSE: begin
          calibrate();
          hold_level(VIN_HIGH);
          hold_level(VIN_LOW);
          hold_level(VIN_HIGH);
        end
        LINEARITY: begin
          vin = VIN_LOW;
          calibrate();
          repeat (HOLD) next_sample();
          for (int level = 0; level < LEVELS; level++) begin
            vin = VIN_LOW + (VIN_HIGH - VIN_LOW) * level / (LEVELS - 1);
            repeat (HOLD) next_sample();
            $display("linearity %.5f %.9f", vin, vout);
            lines++;
          end
        end
        default: $fatal(1, "no record %0d", RECORD);
      endcase
      $display("end %0d", lines);
      $finish;
    end

  end

endmodule

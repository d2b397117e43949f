`timescale 1ns / 1ps

// One channel: the model, the sequencer and the checks of every release it sees.
module calibration_check #(
  parameter real PRETRIM = 0.0,      // at the OTA input, reset code
  parameter real COMP_OFFSET = 0.0   // at vout
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       trim_load,
  input  logic [5:0] trim_in,
  output logic [5:0] trim,
  output logic       cal_en,
  output logic       out_rst,
  output logic       comp_clk,
  output logic       cal_done,
  output int         failures,
  output int         searches,       // completed searches
  output int         loads,          // completed trim_load releases
  output int         beyond,         // searches beyond the trim range, ended on 0 or 63
  output real        worst,          // largest residual inside the range, steps
  output real        slowest         // release to cal_done, cycles
);

  localparam real PERIOD = 100.0;
  localparam int MESSAGES = 3;       // printed for each channel

  // The search integrates the offset with a gain of about 110 before the strobe, so a 2 mV
  // comparator offset moves the decision by 0.06 step. The residual is allowed 0.1 step more
  // than the half step of an ideal search.
  localparam real TOLERANCE = 0.1;

  typedef enum {NONE, RESET, INTEGRATE, STROBE} cycle_t;

  real  vin = 0.9;
  real  vref = 0.9;
  real  vout;
  logic comp_out;

  cunis_filter #(.PRETRIM(PRETRIM), .COMP_OFFSET(COMP_OFFSET)) filter (
    .clk(clk), .vin(vin), .vref(vref), .trim(trim), .cal_en(cal_en), .out_rst(out_rst),
    .comp_clk(comp_clk), .vout(vout), .comp_out(comp_out)
  );

  cunis_cal cal (
    .clk(clk), .rst_n(rst_n), .comp_out(comp_out), .trim_load(trim_load), .trim_in(trim_in),
    .trim(trim), .cal_en(cal_en), .out_rst(out_rst), .comp_clk(comp_clk), .cal_done(cal_done)
  );

  // RUN STATE
  logic       released = 1'b0;
  logic       finished = 1'b0;
  logic       loading;
  logic       timed_out;
  logic       cal_en_seen;
  logic       has_reference = 1'b0;
  logic [5:0] kept;
  logic [5:0] reference;
  real        released_at;
  real        done_at;
  int         resets;
  int         strobes;
  int         quiet;
  cycle_t     last;

  initial begin
    failures = 0;
    searches = 0;
    loads = 0;
    beyond = 0;
    worst = 0.0;
    slowest = 0.0;
  end

  function automatic void fail(input string message);
    failures++;
    if (failures <= MESSAGES)
      $display("FAIL %t, PRETRIM %+.3f mV, COMP_OFFSET %+.1f mV: %s", $realtime,
               PRETRIM * 1.0e3, COMP_OFFSET * 1.0e3, message);
  endfunction

  function automatic real residual(input logic [5:0] code);
    return (PRETRIM + (real'(code) - 32.0) * filter.STEP) / filter.STEP;
  endfunction

  function automatic void check_reset(input string moment);
    if (trim !== 6'd32 || cal_en !== 1'b0 || out_rst !== 1'b0 || comp_clk !== 1'b0 || cal_done !== 1'b0)
      fail($sformatf("%s: trim %b cal_en %b out_rst %b comp_clk %b cal_done %b, not the reset values",
                     moment, trim, cal_en, out_rst, comp_clk, cal_done));
  endfunction

  function automatic void check_hold();
    if (cal_done !== 1'b1 || cal_en !== 1'b0 || out_rst !== 1'b0 || comp_clk !== 1'b0 || trim !== kept)
      fail($sformatf("after cal_done: trim %b cal_en %b out_rst %b comp_clk %b cal_done %b, kept code %0d",
                     trim, cal_en, out_rst, comp_clk, cal_done, kept));
  endfunction

  // SEARCH SEQUENCE
  function automatic void check_cycle();
    if (cal_en === 1'b1)
      cal_en_seen = 1'b1;

    if (loading) begin
      if (cal_en !== 1'b0 || out_rst !== 1'b0 || comp_clk !== 1'b0)
        fail("cal_en, out_rst or comp_clk high after a trim_load release");
    end else if (out_rst === 1'b1) begin
      if (cal_en !== 1'b1 || comp_clk !== 1'b0)
        fail("out_rst high without cal_en, or with comp_clk");
      if (last == RESET)
        fail("out_rst high for more than one cycle");
      else if (resets > 0 && last != STROBE)
        fail("out_rst not right after a strobe");
      resets++;
      quiet = 0;
      last = RESET;
    end else if (comp_clk === 1'b1) begin
      if (cal_en !== 1'b1)
        fail("comp_clk high without cal_en");
      if (last == STROBE)
        fail("comp_clk high for more than one cycle");
      else if (resets == 0 || quiet != 8)
        fail($sformatf("strobe after %0d cycles of integration", quiet));
      strobes++;
      last = STROBE;
    end else if (resets > 0) begin
      if (last == STROBE)
        fail("no out_rst after a strobe");
      if (cal_en !== 1'b1)
        fail("cal_en low during the search");
      quiet++;
      last = INTEGRATE;
    end

    if (!timed_out && $realtime - released_at > 100.0 * PERIOD) begin
      fail("no cal_done within 100 cycles of release");
      timed_out = 1'b1;
    end
  endfunction

  // RESULT
  function automatic void conclude();
    real cycles;
    real error;

    finished = 1'b1;
    kept = trim;
    cycles = (done_at - released_at) / PERIOD;
    if (cycles > slowest)
      slowest = cycles;
    if (cycles > 100.0 && !timed_out)
      fail($sformatf("cal_done %.2f cycles after release", cycles));
    check_hold();

    if (loading) begin
      loads++;
      if (trim !== trim_in)
        fail($sformatf("trim %b after loading %b", trim, trim_in));
      if (cal_en_seen)
        fail("cal_en rose after a trim_load release");
      // cal_done is due two edges after the synchronised release, which is the second edge after
      // the pin's release, or the first when the two fall on the same instant.
      if (cycles < 3.0 - 1.0e-6 || cycles > 4.0 + 1.0e-6)
        fail($sformatf("cal_done %.2f cycles after a trim_load release, not two after the synchronised one", cycles));
      return;
    end

    searches++;
    if (resets != 7 || strobes != 6 || last != RESET)
      fail($sformatf("search with %0d out_rst and %0d comp_clk pulses", resets, strobes));
    if (!cal_en_seen)
      fail("cal_en never rose during the search");

    // beyond these offsets even code 63 or code 0 leaves more than half a step
    if (PRETRIM < -31.5 * filter.STEP || PRETRIM > 32.5 * filter.STEP) begin
      if (trim !== (PRETRIM < 0.0 ? 6'd63 : 6'd0))
        fail($sformatf("code %0d beyond the trim range", trim));
      else
        beyond++;
    end else begin
      error = residual(trim);
      error = error < 0.0 ? -error : error;
      if (error > worst)
        worst = error;
      if (error > 0.5 + TOLERANCE)
        fail($sformatf("code %0d leaves %+.3f steps", trim, residual(trim)));
    end

    // a repeated search in the same channel must find the same code
    if (has_reference && trim !== reference)
      fail($sformatf("code %0d after code %0d in the first search", trim, reference));
    if (!has_reference) begin
      reference = trim;
      has_reference = 1'b1;
    end
  endfunction

  // MONITORS
  always @(negedge rst_n) begin
    released = 1'b0;
    finished = 1'b0;
    #0.001;
    check_reset("at reset assertion");
  end

  always @(posedge rst_n) begin
    released = 1'b1;
    finished = 1'b0;
    released_at = $realtime;
    loading = trim_load;
    timed_out = 1'b0;
    cal_en_seen = 1'b0;
    resets = 0;
    strobes = 0;
    quiet = 0;
    last = NONE;
  end

  always @(posedge cal_done)
    done_at = $realtime;

  always @(negedge clk) begin
    if (rst_n === 1'b0)
      check_reset("in reset");
    else if (finished)
      check_hold();
    else if (released && cal_done === 1'b1)
      conclude();
    else if (released)
      check_cycle();
  end

endmodule


module cunis_cal_tb;

  localparam real PERIOD = 100.0;
  localparam real STEP = 0.32e-3;      // model default, sets the sweep grid
  localparam int POINTS = 321;         // quarter steps from -40 to +40 steps
  localparam real SPAN = 40.0 * STEP;
  localparam real INPUT = 1.667;       // input-referred over OTA-referred, 1 + C3/C1
  localparam int OFFSETS = 3;          // comparator offsets 0, +2 and -2 mV
  localparam int SWEEP = POINTS * OFFSETS;
  localparam int PROBES = 4;
  localparam int WAIT_CYCLES = 120;
  localparam int HOLD_CYCLES = 12;

  logic clk = 1'b0;
  always #(PERIOD / 2.0) clk = ~clk;

  // CHANNEL OUTPUTS
  int         sweep_failures [SWEEP];
  int         sweep_searches [SWEEP];
  int         sweep_loads [SWEEP];
  int         sweep_beyond [SWEEP];
  real        sweep_worst [SWEEP];
  real        sweep_slowest [SWEEP];
  logic       sweep_done [SWEEP];

  int         probe_failures [PROBES];
  int         probe_searches [PROBES];
  int         probe_loads [PROBES];
  int         probe_beyond [PROBES];
  real        probe_worst [PROBES];
  real        probe_slowest [PROBES];
  logic       probe_done [PROBES];

  // OFFSET SWEEP
  // The sweep's clock stops once its checks are over, because its channels would otherwise
  // dominate the run time of the cases after it.
  logic sweep_rst_n;
  logic sweep_running = 1'b1;
  logic sweep_clk;

  assign sweep_clk = clk & sweep_running;

  for (genvar offset = 0; offset < OFFSETS; offset++) begin : sweep
    for (genvar point = 0; point < POINTS; point++) begin : point
      localparam int INDEX = offset * POINTS + point;

      calibration_check #(
        .PRETRIM((point - (POINTS - 1) / 2) * STEP / 4.0),
        .COMP_OFFSET(offset == 0 ? 0.0 : offset == 1 ? 2.0e-3 : -2.0e-3)
      ) check (
        .clk(sweep_clk), .rst_n(sweep_rst_n), .trim_load(1'b0), .trim_in(6'(point)), .trim(),
        .cal_en(), .out_rst(), .comp_clk(), .cal_done(sweep_done[INDEX]), .failures(sweep_failures[INDEX]),
        .searches(sweep_searches[INDEX]), .loads(sweep_loads[INDEX]), .beyond(sweep_beyond[INDEX]),
        .worst(sweep_worst[INDEX]), .slowest(sweep_slowest[INDEX])
      );
    end
  end

  // RESET AND LOAD PROBES
  // Offsets sit between ties, so every probe has one right code.
  logic       probe_rst_n;
  logic       probe_trim_load = 1'b0;
  logic [5:0] probe_trim_in = 6'd0;

  for (genvar index = 0; index < PROBES; index++) begin : probe
    logic cal_en, out_rst, comp_clk;

    calibration_check #(
      .PRETRIM((index == 0 ? -27.3 : index == 1 ? -6.8 : index == 2 ? 0.2 : 19.6) * STEP)
    ) check (
      .clk(clk), .rst_n(probe_rst_n), .trim_load(probe_trim_load), .trim_in(probe_trim_in),
      .trim(), .cal_en(cal_en), .out_rst(out_rst), .comp_clk(comp_clk),
      .cal_done(probe_done[index]), .failures(probe_failures[index]),
      .searches(probe_searches[index]), .loads(probe_loads[index]), .beyond(probe_beyond[index]),
      .worst(probe_worst[index]), .slowest(probe_slowest[index])
    );
  end

  logic lead_cal_en, lead_out_rst, lead_comp_clk;
  assign lead_cal_en = probe[0].cal_en;
  assign lead_out_rst = probe[0].out_rst;
  assign lead_comp_clk = probe[0].comp_clk;

  real probe_released_at;
  real probe_done_at;

  always @(posedge probe_rst_n)
    probe_released_at = $realtime;

  always @(posedge probe_done[0])
    probe_done_at = $realtime;

  // BOOKKEEPING
  int    bench_failures = 0;
  int    case_start;
  int    case_runs;
  int    expected_searches = 0;
  int    expected_loads = 0;
  string case_name;

  function automatic int total_failures();
    int sum = bench_failures;
    foreach (sweep_failures[index]) sum += sweep_failures[index];
    foreach (probe_failures[index]) sum += probe_failures[index];
    return sum;
  endfunction

  function automatic logic all_done(input logic sweep_group);
    if (sweep_group) begin
      foreach (sweep_done[index]) if (sweep_done[index] !== 1'b1) return 1'b0;
    end else begin
      foreach (probe_done[index]) if (probe_done[index] !== 1'b1) return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic open_case(input string name);
    case_name = name;
    case_start = total_failures();
    case_runs = 0;
  endtask

  task automatic close_case();
    $display("case %-28s %4d runs, %0d failures", case_name, case_runs, total_failures() - case_start);
  endtask

  // Waits for cal_done on every probe, holds for the steady checks and counts the completions.
  task automatic finish_probes(input string what, input logic load);
    int cycles = 0;

    if (load)
      expected_loads++;
    else
      expected_searches++;
    while (!all_done(1'b0) && cycles < WAIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    repeat (HOLD_CYCLES) @(negedge clk);
    case_runs++;

    foreach (probe_searches[index])
      if (probe_searches[index] != expected_searches || probe_loads[index] != expected_loads) begin
        bench_failures++;
        $display("FAIL %t, %s: probe %0d completed %0d searches and %0d loads, not %0d and %0d",
                 $realtime, what, index, probe_searches[index], probe_loads[index],
                 expected_searches, expected_loads);
      end
  endtask

  task automatic assert_probe_reset();
    @(posedge clk);
    #30 probe_rst_n = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // Releases rst_n the given time after a rising clock edge.
  task automatic release_probe(input real delay, input logic load, input logic [5:0] code);
    probe_trim_load = load;
    probe_trim_in = code;
    @(posedge clk);
    if (delay > 0.0)
      #(delay);
    probe_rst_n = 1'b1;
  endtask

  typedef enum {SYNCHRONISER, START, OUT_RESET, INTEGRATION, STROBE, COMPARE_EDGE} point_t;

  // Resets the probes at a point of the search, counted in pulses of its signal, then lets a
  // fresh search run.
  task automatic interrupt(input point_t point, input int count, input real delay);
    release_probe(25.0, 1'b0, 6'd0);
    case (point)
      SYNCHRONISER: repeat (count) @(posedge clk);
      START: repeat (count) @(posedge lead_cal_en);
      OUT_RESET: repeat (count) @(posedge lead_out_rst);
      INTEGRATION: begin
        repeat (count) @(negedge lead_out_rst);
        repeat (3) @(posedge clk);
      end
      STROBE: repeat (count) @(posedge lead_comp_clk);
      COMPARE_EDGE: begin
        repeat (count) @(posedge lead_comp_clk);
        @(posedge clk);
      end
    endcase
    if (delay > 0.0)
      #(delay);
    probe_rst_n = 1'b0;
    repeat (3) @(posedge clk);

    release_probe(25.0, 1'b0, 6'd0);
    finish_probes($sformatf("search after a reset at %s %0d", point.name(), count), 1'b0);
    assert_probe_reset();
  endtask

  // Releases the probes from a long reset, then pulses rst_n low for less than a period between
  // two rising edges. The short reset must clear both synchroniser stages, so its release takes
  // as many cycles to cal_done as the long one released at the same instant.
  task automatic short_reset(input real start, input real width, input logic load, input logic [5:0] code);
    real reference;
    real cycles;
    string what;

    what = $sformatf("%s after a %.1f ns reset from %.1f ns past an edge", load ? "trim_load" : "search", width, start);
    release_probe(start + width, load, code);
    finish_probes({what, ", long reset first"}, load);
    reference = (probe_done_at - probe_released_at) / PERIOD;

    @(posedge clk);
    #(start) probe_rst_n = 1'b0;
    #(width) probe_rst_n = 1'b1;
    finish_probes(what, load);
    cycles = (probe_done_at - probe_released_at) / PERIOD;
    if (cycles < reference - 1.0e-6 || cycles > reference + 1.0e-6) begin
      bench_failures++;
      $display("FAIL %t, %s: cal_done %.2f cycles after release, %.2f after the long reset", $realtime,
               what, cycles, reference);
    end
    assert_probe_reset();
    probe_trim_load = 1'b0;
  endtask

  // CASES
  localparam int RELEASES = 8;
  logic [0:RELEASES-1][31:0] release_ps = {  // after a rising edge
    32'd0, 32'd100, 32'd1000, 32'd25000, 32'd49900, 32'd50000, 32'd50100, 32'd99900
  };
  localparam int LOADS = 9;
  logic [0:LOADS-1][5:0] load_codes = {
    6'd0, 6'd63, 6'd32, 6'd1, 6'd62, 6'd21, 6'd42, 6'd31, 6'd33
  };

  real  delay;
  int   failures;
  int   beyond;
  int   cycles = 0;
  real  worst;
  real  slowest = 0.0;

  initial begin
    $timeformat(-9, 1, " ns", 10);
    #1;
    sweep_rst_n = 1'b0;
    probe_rst_n = 1'b0;

    repeat (3) @(posedge clk);
    #25 sweep_rst_n = 1'b1;
    while (!all_done(1'b1) && cycles < WAIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    repeat (HOLD_CYCLES) @(negedge clk);
    sweep_running = 1'b0;

    $display("sweep: PRETRIM from %+.2f to %+.2f mV at the OTA, %+.1f to %+.1f mV at the filter input",
             -SPAN * 1.0e3, SPAN * 1.0e3, -SPAN * INPUT * 1.0e3, SPAN * INPUT * 1.0e3);
    for (int offset = 0; offset < OFFSETS; offset++) begin
      failures = 0;
      beyond = 0;
      worst = 0.0;
      for (int index = offset * POINTS; index < (offset + 1) * POINTS; index++) begin
        if (sweep_searches[index] != 1 || sweep_loads[index] != 0) begin
          bench_failures++;
          failures++;
          $display("FAIL sweep channel %0d: %0d searches and %0d loads, not 1 and 0", index,
                   sweep_searches[index], sweep_loads[index]);
        end
        failures += sweep_failures[index];
        beyond += sweep_beyond[index];
        if (sweep_worst[index] > worst)
          worst = sweep_worst[index];
        if (sweep_slowest[index] > slowest)
          slowest = sweep_slowest[index];
      end
      $display("case %-28s %4d runs, %0d failures, worst residual %.3f steps in range, %0d on code 0 or 63 beyond it",
               $sformatf("sweep, COMP_OFFSET %+.0f mV", offset == 0 ? 0.0 : offset == 1 ? 2.0 : -2.0),
               POINTS, failures, worst, beyond);
    end

    open_case("release offsets");
    for (int index = 0; index < RELEASES; index++) begin
      delay = release_ps[index] / 1000.0;
      release_probe(delay, 1'b0, ~6'(index));
      finish_probes($sformatf("release %.1f ns after an edge", delay), 1'b0);
      assert_probe_reset();
    end
    close_case();

    open_case("trim_load");
    for (int index = 0; index < LOADS; index++) begin
      release_probe(release_ps[index % RELEASES] / 1000.0, 1'b1, load_codes[index]);
      finish_probes($sformatf("trim_load of code %0d", load_codes[index]), 1'b1);
      probe_trim_in = ~load_codes[index];
      repeat (HOLD_CYCLES) @(negedge clk);
      assert_probe_reset();
      probe_trim_load = 1'b0;
    end
    close_case();

    open_case("reset in the search");
    interrupt(SYNCHRONISER, 1, 50.0);
    interrupt(START, 1, 20.0);
    interrupt(OUT_RESET, 1, 20.0);
    interrupt(INTEGRATION, 1, 30.0);
    interrupt(STROBE, 1, 20.0);
    interrupt(COMPARE_EDGE, 1, 0.0);
    interrupt(OUT_RESET, 4, 20.0);
    interrupt(INTEGRATION, 4, 30.0);
    interrupt(STROBE, 4, 20.0);
    interrupt(COMPARE_EDGE, 4, 0.0);
    interrupt(STROBE, 6, 20.0);
    interrupt(COMPARE_EDGE, 6, 0.0);
    interrupt(OUT_RESET, 7, 20.0);
    close_case();

    open_case("reset shorter than a period");
    short_reset(20.0, 50.0, 1'b0, 6'd0);
    short_reset(55.0, 40.0, 1'b0, 6'd0);
    short_reset(1.0, 1.0, 1'b0, 6'd0);
    short_reset(20.0, 50.0, 1'b1, 6'd45);
    short_reset(60.0, 30.0, 1'b1, 6'd18);
    close_case();

    foreach (probe_slowest[index])
      if (probe_slowest[index] > slowest)
        slowest = probe_slowest[index];
    $display("slowest release to cal_done: %.2f cycles (limit 100)", slowest);

    failures = total_failures();
    $display("logic.failures = %0d", failures);
    $display("cunis_cal_tb %s", failures == 0 ? "PASS" : "FAIL");
    $finish(0);
  end

  initial begin
    #(1000.0 * 1000.0);
    $fatal(1, "cunis_cal_tb: time-out at %t", $realtime);
  end

endmodule

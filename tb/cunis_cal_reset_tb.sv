`timescale 1ns / 1ps

module cunis_cal_reset_tb;

  localparam real PERIOD = 100.0;
  localparam int LIMIT_CYCLES = 100;
  localparam int HOLD_CYCLES = 10;
  localparam logic [5:0] STORED_CODE = 6'd22;

  logic       clk = 1'b0;
  logic       rst_n;                 // unknown until the reset is asserted
  logic       trim_load = 1'b0;
  logic [5:0] trim_in = 'x;          // ignored while trim_load is low
  logic [5:0] trim;
  logic       cal_en;
  logic       out_rst;
  logic       comp_clk;
  logic       cal_done;

  real  vin = 0.9;
  real  vref = 0.9;
  real  vout;
  logic comp_out;
  logic comp_seen;
  logic strobed = 1'b0;

  always #(PERIOD / 2.0) clk = ~clk;

  cunis_filter filter (
    .clk(clk), .vin(vin), .vref(vref), .trim(trim), .cal_en(cal_en), .out_rst(out_rst),
    .comp_clk(comp_clk), .vout(vout), .comp_out(comp_out)
  );

  // The comparator's latch powers up in either state, so the logic sees it as unknown until the
  // first strobe.
  always @(posedge comp_clk) strobed <= 1'b1;
  assign comp_seen = strobed ? comp_out : 1'bx;

  cunis_cal cal (
    .clk(clk), .rst_n(rst_n), .comp_out(comp_seen), .trim_load(trim_load), .trim_in(trim_in),
    .trim(trim), .cal_en(cal_en), .out_rst(out_rst), .comp_clk(comp_clk), .cal_done(cal_done)
  );

  // UNKNOWN OUTPUTS
  int   unknowns = 0;
  int   samples = 0;
  int   reported = 0;
  logic watching = 1'b0;

  function automatic void sample(input string moment);
    logic [9:0] outputs;
    int count = 0;

    outputs = {trim, cal_en, out_rst, comp_clk, cal_done};
    foreach (outputs[bit_index])
      if ($isunknown(outputs[bit_index]))
        count++;
    samples++;
    if (count > 0) begin
      reported++;
      if (reported <= 20)
        $display("UNKNOWN %t, %s: trim %b cal_en %b out_rst %b comp_clk %b cal_done %b", $realtime,
                 moment, trim, cal_en, out_rst, comp_clk, cal_done);
      unknowns += count;
    end
  endfunction

  always @(clk)
    if (watching) begin
      #0.001;
      sample("clock edge");
    end

  // RUNS
  logic complete = 1'b1;

  task automatic run(input string name);
    int cycles = 0;

    while (cal_done !== 1'b1 && cycles <= LIMIT_CYCLES) begin
      @(posedge clk);
      #0.001;
      cycles++;
    end
    if (cal_done !== 1'b1) begin
      complete = 1'b0;
      $display("%s: no cal_done within %0d cycles of release", name, LIMIT_CYCLES);
    end else
      $display("%s: cal_done %0d clock edges after release, trim %0d", name, cycles, trim);
    repeat (HOLD_CYCLES) @(posedge clk);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);

    // power-up with every register unknown
    #230;
    rst_n = 1'b0;
    watching = 1'b1;
    #0.001;
    sample("reset assertion");
    repeat (5) @(posedge clk);

    // search
    #25 rst_n = 1'b1;
    run("search");

    // stored code
    @(posedge clk);
    #30 rst_n = 1'b0;
    #0.001;
    sample("reset assertion");
    trim_load = 1'b1;
    trim_in = STORED_CODE;
    repeat (3) @(posedge clk);
    #25 rst_n = 1'b1;
    run("trim_load");
    if (trim !== STORED_CODE) begin
      complete = 1'b0;
      $display("trim_load: trim %b, not the stored code %b", trim, STORED_CODE);
    end

    watching = 1'b0;
    $display("%0d samples of 10 output bits from reset assertion on", samples);

    // A zero needs both runs to have completed. Unknown outputs can stall the logic, so counted
    // unknowns are reported even when a run did not complete.
    if (!complete && unknowns == 0)
      $fatal(1, "cunis_cal_reset_tb: the runs did not complete, so the count of unknowns is void");
    $display("logic.unknowns = %0d", unknowns);
    $display("cunis_cal_reset_tb %s", unknowns == 0 && complete ? "PASS" : "FAIL");
    $finish(0);
  end

  initial begin
    #(500.0 * PERIOD);
    $fatal(1, "cunis_cal_reset_tb: time-out at %t", $realtime);
  end

endmodule

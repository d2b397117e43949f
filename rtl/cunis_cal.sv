// Successive-approximation offset trim sequencer for the CUNIS channel.

`timescale 1ns / 100ps  // no finer than the co-simulation shell

module cunis_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp_out,
  input  logic       trim_load,
  input  logic [5:0] trim_in,
  output logic [5:0] trim,
  output logic       cal_en,
  output logic       out_rst,
  output logic       comp_clk,
  output logic       cal_done
);

  typedef enum logic [1:0] {START, SEARCH, FLUSH, DONE} state_t;

  localparam logic [3:0] LastStart = 4'd2;
  localparam logic [3:0] LastIntegrate = 4'd8;
  localparam logic [3:0] Compare = 4'd9;

  // RESET SYNCHRONISER
  logic rst_meta;
  logic rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta   <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta   <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // SEQUENCER
  state_t     state;
  logic [3:0] phase;  // cycle within a start or a bit trial
  logic [5:0] probe;  // one-hot trial bit

  logic [5:0] decided;

  assign decided = comp_out ? (trim & ~probe) : trim;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state    <= START;
      phase    <= '0;
      probe    <= 6'b100000;
      trim     <= 6'b100000;
      cal_en   <= 1'b0;
      out_rst  <= 1'b0;
      comp_clk <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      case (state)

        // START
        // A stored code goes straight to the release cycle, with the tie left open.
        START: begin
          phase <= phase + 4'd1;
          if (phase == '0 && trim_load) begin
            trim  <= trim_in;
            state <= FLUSH;
          end else begin
            if (phase == LastStart - 4'd1)
              cal_en <= 1'b1;
            if (phase == LastStart) begin
              state   <= SEARCH;
              phase   <= '0;
              out_rst <= 1'b1;
            end
          end
        end

        // BIT TRIAL
        SEARCH: begin
          phase   <= phase + 4'd1;
          out_rst <= 1'b0;
          if (phase == LastIntegrate)
            comp_clk <= 1'b1;
          if (phase == Compare) begin
            comp_clk <= 1'b0;
            out_rst  <= 1'b1;
            phase    <= '0;
            if (probe[0]) begin
              trim  <= decided;
              state <= FLUSH;
            end else begin
              trim  <= decided | (probe >> 1);
              probe <= probe >> 1;
            end
          end
        end

        // EMPTY C2 BEFORE RELEASE
        FLUSH: begin
          out_rst  <= 1'b0;
          cal_en   <= 1'b0;
          cal_done <= 1'b1;
          state    <= DONE;
        end

        // HOLD
        default: ;

      endcase
    end
  end

endmodule

// The sequencer runs the offset screen for the production tester and passes GAIN
// to the feedback network as gain_en, held low while test_en is high so that every
// screen runs at a gain of 2. After reset it ignores TEST for 128 clocks, so a TEST
// held high through power-up cannot screen an amplifier that is still starting. On
// TEST it asserts test_en, waits 32 clocks for settling, strobes the window
// comparators five times and sets pass when at least three decisions were inside.
// pass and done hold until TEST falls or reset.

module lomda_sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    input  logic gain,
    input  logic hi,
    input  logic lo,
    output logic test_en,
    output logic gain_en,
    output logic cmp_clk,
    output logic pass,
    output logic done
);

  localparam int HOLDOFF_CYCLES = 128;
  localparam int SETTLE_CYCLES = 32;
  localparam int DECISIONS = 5;
  localparam int MAJORITY = 3;

  typedef enum logic [2:0] {
    HOLDOFF,
    IDLE,
    SETTLE,
    STROBE_HIGH,
    STROBE_LOW,
    REPORT
  } state_t;

  state_t     state;
  logic [6:0] count;
  logic [2:0] strobes;
  logic [2:0] inside_count;
  logic       decision_inside;

  // Reset release
  // Reset is asserted asynchronously and released on a clock edge, so every flop
  // leaves reset on the same edge.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // TEST synchroniser
  logic test_meta, test_sync;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) {test_sync, test_meta} <= '0;
    else {test_sync, test_meta} <= {test_meta, test};

  assign decision_inside = !hi && !lo;

  // Gain forcing
  // We keep this path combinational, so that gain_en is defined in reset and with
  // the clock stopped. test_en comes straight from a flop and cannot glitch.
  assign gain_en = gain && !test_en;

  // Screen sequence
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state        <= HOLDOFF;
      count        <= '0;
      strobes      <= '0;
      inside_count <= '0;
      test_en      <= 1'b0;
      cmp_clk      <= 1'b0;
      pass         <= 1'b0;
      done         <= 1'b0;
    end else if (state != HOLDOFF && state != IDLE && !test_sync) begin
      state   <= IDLE;
      test_en <= 1'b0;
      cmp_clk <= 1'b0;
      pass    <= 1'b0;
      done    <= 1'b0;
    end else begin
      case (state)
        HOLDOFF: begin
          count <= count + 1'b1;
          if (count == 7'(HOLDOFF_CYCLES - 1)) state <= IDLE;
        end

        IDLE:
        if (test_sync) begin
          state        <= SETTLE;
          test_en      <= 1'b1;
          count        <= '0;
          strobes      <= '0;
          inside_count <= '0;
        end

        SETTLE: begin
          count <= count + 1'b1;
          if (count == 7'(SETTLE_CYCLES - 1)) begin
            state   <= STROBE_HIGH;
            cmp_clk <= 1'b1;
          end
        end

        // The decision is taken on the edge that ends the strobe. The comparators'
        // SR latches hold it from there while the StrongARM stages reset.
        STROBE_HIGH: begin
          cmp_clk <= 1'b0;
          if (strobes == 3'(DECISIONS - 1)) begin
            pass  <= (inside_count + 3'(decision_inside)) >= 3'(MAJORITY);
            done  <= 1'b1;
            state <= REPORT;
          end else begin
            inside_count <= inside_count + 3'(decision_inside);
            strobes      <= strobes + 1'b1;
            state        <= STROBE_LOW;
          end
        end

        STROBE_LOW: begin
          cmp_clk <= 1'b1;
          state   <= STROBE_HIGH;
        end

        default: ;
      endcase
    end
  end

endmodule

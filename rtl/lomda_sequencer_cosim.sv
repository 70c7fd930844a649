`timescale 1ns / 1ps

// Sequencer wrapper for ngspice d_cosim on Icarus

// d_cosim maps its first port to the most significant bit of a vector, so the
// concatenations below follow the port order of the d_cosim instance.
module lomda_sequencer_cosim (
    input  wire  [5:0] pins_in,
    output logic [4:0] pins_out
);

  logic [5:0] level;
  logic clk, rst_n, test, gain, hi, lo;
  logic test_en, gain_en, cmp_clk, pass, done;

  // adc_bridge gives x between its thresholds, and 0 to x to 1 is two posedges in
  // Verilog. We keep the last known level of each pin, which acts as hysteresis.
  always @(pins_in)
    for (int i = 0; i < 6; i++)
      if (pins_in[i] === 1'b0 || pins_in[i] === 1'b1) level[i] = pins_in[i];

  assign {clk, rst_n, test, gain, hi, lo} = level;

  lomda_sequencer sequencer (
      .clk,
      .rst_n,
      .test,
      .gain,
      .hi,
      .lo,
      .test_en,
      .gain_en,
      .cmp_clk,
      .pass,
      .done
  );

  assign pins_out = {test_en, gain_en, cmp_clk, pass, done};

endmodule

`timescale 1ns / 1ps

// Self-checking testbench of lomda_sequencer

module lomda_sequencer_tb;

  localparam real PERIOD_NS = 50.0;
  localparam real THRESHOLD_MV = 13.5;
  localparam int HOLDOFF_CYCLES = 128;
  localparam int SETTLE_CYCLES = 32;
  localparam int SYNC_LATENCY = 3;
  localparam int WATCHDOG_CYCLES = 20000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic test = 1'b0;
  logic gain = 1'b0;
  logic hi = 1'b1;
  logic lo = 1'b0;
  logic test_en, gain_en, cmp_clk, pass, done;
  logic [3:0] outputs;
  logic [4:0] all_outputs;

  int failures = 0;
  int unknown_outputs = 0;
  bit check_unknown = 1'b0;

  lomda_sequencer dut (.*);

  assign outputs = {test_en, cmp_clk, pass, done};
  assign all_outputs = {test_en, gain_en, cmp_clk, pass, done};

  always #(PERIOD_NS / 2) clk = ~clk;

  // Comparator model
  // Each strobe takes the next differential output voltage from the list. The
  // decision appears a few ns after the rising strobe and is held by the SR latch
  // until the next one.
  real output_mv[5];
  int  strobe_index;

  always @(posedge cmp_clk) begin
    real sample_mv;
    sample_mv = (strobe_index < 5) ? output_mv[strobe_index] : 0.0;
    strobe_index++;
    #2;
    hi = sample_mv > THRESHOLD_MV;
    lo = sample_mv < -THRESHOLD_MV;
  end

  task automatic set_outputs(input real v0, v1, v2, v3, v4);
    output_mv[0] = v0;
    output_mv[1] = v1;
    output_mv[2] = v2;
    output_mv[3] = v3;
    output_mv[4] = v4;
    strobe_index = 0;
    // a stale decision outside the window, left from an earlier screen
    hi = 1'b1;
    lo = 1'b0;
  endtask

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0d ns: %s", $time, what);
  endtask

  // Unknown outputs
  always @(posedge clk)
    if (check_unknown)
      for (int i = 0; i < 5; i++)
        if (all_outputs[i] === 1'bx || all_outputs[i] === 1'bz) unknown_outputs++;

  // Gain forcing monitor
  // gain_en must be gain && !test_en at every moment. It is checked 0.5 ns after
  // any of the three moves, which lets a netlist's gates settle and comes before
  // the next input change, and in the middle of every clock cycle. A mismatch
  // counts once until it clears.
  int  forced_cycles = 0;
  bit  gain_mismatch = 1'b0;

  task automatic check_gain_en(input string when);
    if (gain_en === (gain && !test_en)) gain_mismatch = 1'b0;
    else if (!gain_mismatch) begin
      gain_mismatch = 1'b1;
      fail($sformatf("gain_en %b with gain %b and test_en %b, %s", gain_en, gain, test_en, when));
    end
  endtask

  always @(gain or test_en or gain_en)
    if (check_unknown) begin
      #0.5;
      check_gain_en("after a change");
    end

  always @(negedge clk)
    if (check_unknown) begin
      check_gain_en("mid-cycle");
      if (test_en && gain) forced_cycles++;
    end

  // Protocol monitor
  // Outputs are read at the clock edge, before the flops update, so every value
  // belongs to one whole clock cycle.
  int  cycles_since_release = 0;
  int  settle_cycles = 0;
  int  strobes_seen = 0;
  int  high_cycles = 0;
  int  low_cycles = 0;
  bit  released = 1'b0;
  bit  test_high_at_release = 1'b0;
  logic previous_test_en = 1'b0, previous_cmp_clk = 1'b0;
  logic previous_pass = 1'b0, previous_done = 1'b0;

  always @(posedge clk) begin
    if (released) cycles_since_release++;

    // test_en rose on the edge before this one
    if (test_en && !previous_test_en) begin
      if (!released || cycles_since_release - 1 < HOLDOFF_CYCLES)
        fail($sformatf("test_en rose %0d clocks after reset", cycles_since_release - 1));
      if (test_high_at_release && cycles_since_release - 1 > HOLDOFF_CYCLES + SYNC_LATENCY)
        fail($sformatf("test_en rose late, %0d clocks after reset", cycles_since_release - 1));
      test_high_at_release = 1'b0;
      settle_cycles = 0;
      strobes_seen  = 0;
    end

    if (test_en && !cmp_clk && strobes_seen == 0) settle_cycles++;

    if (cmp_clk && !previous_cmp_clk) begin
      if (!test_en) fail("cmp_clk pulse without test_en");
      if (strobes_seen == 0 && settle_cycles != SETTLE_CYCLES)
        fail($sformatf("first strobe after %0d settling clocks", settle_cycles));
      if (strobes_seen > 0 && low_cycles != 1)
        fail($sformatf("cmp_clk low for %0d clocks between strobes", low_cycles));
      strobes_seen++;
      if (strobes_seen > 5) fail("more than five strobes");
      high_cycles = 0;
    end
    if (cmp_clk) high_cycles++;
    if (!cmp_clk && previous_cmp_clk && high_cycles != 1)
      fail($sformatf("cmp_clk high for %0d clocks", high_cycles));
    if (!cmp_clk && previous_cmp_clk) low_cycles = 0;
    if (!cmp_clk) low_cycles++;

    if (done && !previous_done && strobes_seen != 5)
      fail($sformatf("done after %0d strobes", strobes_seen));
    if (done && !test_en) fail("done without test_en");
    if (pass && !done) fail("pass without done");
    if (done && previous_done && pass !== previous_pass) fail("pass changed while done");
    if (done && cmp_clk) fail("cmp_clk while done");

    previous_test_en = test_en;
    previous_cmp_clk = cmp_clk;
    previous_pass    = pass;
    previous_done    = done;
  end

  // Stimulus helpers
  // GAIN is set to each level and back, with no clock edge in between
  task automatic expect_gain_en_follows(input string name);
    logic kept;
    kept = gain;
    for (int level = 0; level < 2; level++) begin
      gain = 1'(level);
      #1;
      if (gain_en !== gain) fail($sformatf("%s: gain_en %b with gain %b", name, gain_en, gain));
    end
    gain = kept;
    #1;
  endtask

  // Inputs change 13 ns after a rising edge, away from it, since TEST and RST_N are
  // asynchronous to the clock.
  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
    #13;
  endtask

  task automatic reset_pulse(input int n);
    rst_n = 1'b0;
    released = 1'b0;
    cycles_since_release = 0;
    #1;
    if (outputs !== 4'b0000) fail("outputs not cleared by reset");
    expect_gain_en_follows("in reset");
    clocks(n);
    rst_n = 1'b1;
    released = 1'b1;
    test_high_at_release = test;
  endtask

  task automatic wait_done(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(posedge clk);
      #1;
      seen = done;
    end
    #12;
  endtask

  task automatic expect_cleared(input string name);
    clocks(SYNC_LATENCY);
    if (outputs !== 4'b0000)
      fail($sformatf("%s: outputs %b after TEST fell", name, outputs));
    if (gain_en !== gain)
      fail($sformatf("%s: gain_en %b with gain %b after TEST fell", name, gain_en, gain));
  endtask

  // One whole screen, from TEST rising to TEST falling
  task automatic screen(input string name, input bit expect_pass);
    bit seen;
    test = 1'b1;
    wait_done(SYNC_LATENCY + SETTLE_CYCLES + 12, seen);
    if (!seen) fail($sformatf("%s: no done", name));
    else if (pass !== expect_pass) fail($sformatf("%s: pass %b, expected %b", name, pass, expect_pass));
    clocks(20);
    if (!(test_en && done && pass === expect_pass)) fail($sformatf("%s: result not held", name));
    test = 1'b0;
    expect_cleared(name);
    clocks(2);
  endtask

  // TEST falls after the given number of clocks, before done
  task automatic abort(input string name, input int after);
    test = 1'b1;
    clocks(after);
    test = 1'b0;
    expect_cleared(name);
    clocks(SETTLE_CYCLES + 12);
    if (outputs !== 4'b0000) fail($sformatf("%s: sequence went on", name));
  endtask

  // GAIN moves while the screen settles and strobes
  task automatic gain_moves_in_test(input string name);
    bit seen;
    gain = 1'b1;
    test = 1'b1;
    clocks(SYNC_LATENCY + 10);
    if (!test_en || gain_en !== 1'b0) fail($sformatf("%s: gain_en %b while settling", name, gain_en));
    gain = 1'b0;
    clocks(10);
    gain = 1'b1;
    clocks(SETTLE_CYCLES - 18);
    gain = 1'b0;
    clocks(2);
    gain = 1'b1;
    wait_done(12, seen);
    if (!seen || pass !== 1'b1) fail($sformatf("%s: no pass", name));
    if (gain_en !== 1'b0) fail($sformatf("%s: gain_en %b while done", name, gain_en));
    test = 1'b0;
    expect_cleared(name);
    clocks(2);
  endtask

  initial begin
    bit seen;

    // TEST held high through power-up, then reset
    test = 1'b1;
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    clocks(3);
    rst_n = 1'b0;
    clocks(1);
    check_unknown = 1'b1;
    reset_pulse(3);
    wait_done(HOLDOFF_CYCLES + SYNC_LATENCY + SETTLE_CYCLES + 14, seen);
    if (!seen || pass !== 1'b1) fail("TEST high through power-up: no pass");
    test = 1'b0;
    expect_cleared("TEST high through power-up");
    clocks(2);

    set_outputs(0.0, 3.0, -5.0, 10.0, -13.0);
    screen("all inside", 1'b1);

    set_outputs(20.0, 0.0, 15.0, 0.0, 30.0);
    screen("three above", 1'b0);

    set_outputs(-20.0, -14.0, 0.0, -30.0, 0.0);
    screen("three below", 1'b0);

    set_outputs(20.0, 0.0, -20.0, 0.0, 0.0);
    screen("three inside", 1'b1);

    set_outputs(0.0, 20.0, -20.0, 30.0, 0.0);
    screen("two inside", 1'b0);

    // a decision taken on the rising strobe would see 2 inside here
    set_outputs(20.0, 0.0, 20.0, 0.0, 0.0);
    screen("alternating, three inside", 1'b1);

    set_outputs(0.0, 0.0, 0.0, 20.0, 20.0);
    screen("last two outside", 1'b1);

    // TEST falling before done
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    abort("abort while settling", 10);
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    abort("abort while strobing", SYNC_LATENCY + SETTLE_CYCLES + 4);

    // re-test after an abort and after a fail
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    screen("re-test after abort", 1'b1);
    set_outputs(20.0, 20.0, 20.0, 0.0, 0.0);
    screen("re-test fail", 1'b0);
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    screen("re-test pass after fail", 1'b1);

    // reset in the middle of a sequence, with TEST held high through it
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    test = 1'b1;
    clocks(SYNC_LATENCY + SETTLE_CYCLES + 3);
    reset_pulse(3);
    wait_done(HOLDOFF_CYCLES + SYNC_LATENCY + SETTLE_CYCLES + 14, seen);
    if (!seen || pass !== 1'b1) fail("after reset mid-sequence: no pass");
    test = 1'b0;
    expect_cleared("after reset mid-sequence");

    // TEST falling after done, then a fail right after
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    screen("final pass", 1'b1);
    set_outputs(-30.0, 0.0, -30.0, 0.0, -30.0);
    screen("final fail", 1'b0);

    // GAIN high, first in reset and through the hold-off with TEST high
    gain = 1'b1;
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    test = 1'b1;
    reset_pulse(3);
    clocks(HOLDOFF_CYCLES / 2);
    if (gain_en !== 1'b1) fail("gain high, hold-off: gain_en low");
    wait_done(HOLDOFF_CYCLES / 2 + SYNC_LATENCY + SETTLE_CYCLES + 14, seen);
    if (!seen || pass !== 1'b1) fail("gain high, TEST high through reset: no pass");
    test = 1'b0;
    expect_cleared("gain high, TEST high through reset");
    clocks(2);
    expect_gain_en_follows("idle after reset");

    // the screens again at a gain of 4
    set_outputs(0.0, 3.0, -5.0, 10.0, -13.0);
    screen("gain high, all inside", 1'b1);
    set_outputs(20.0, 0.0, 15.0, 0.0, 30.0);
    screen("gain high, three above", 1'b0);
    set_outputs(-20.0, -14.0, 0.0, -30.0, 0.0);
    screen("gain high, three below", 1'b0);
    set_outputs(20.0, 0.0, -20.0, 0.0, 0.0);
    screen("gain high, three inside", 1'b1);
    set_outputs(0.0, 20.0, -20.0, 30.0, 0.0);
    screen("gain high, two inside", 1'b0);
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    abort("gain high, abort while settling", 10);
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    abort("gain high, abort while strobing", SYNC_LATENCY + SETTLE_CYCLES + 4);
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    gain_moves_in_test("gain moves in test");

    // back to a gain of 2
    gain = 1'b0;
    clocks(2);
    set_outputs(0.0, 0.0, 0.0, 0.0, 0.0);
    screen("gain low again", 1'b1);

    // The five whole screens at a gain of 4 hold test_en for over 300 clocks
    // between them. Fewer means the monitor never saw the forcing at work.
    if (forced_cycles < 300)
      fail($sformatf("only %0d clocks in test mode with gain high", forced_cycles));

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    fail("watchdog");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule

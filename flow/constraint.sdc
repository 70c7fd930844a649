# lomda_sequencer at 20 MHz
current_design lomda_sequencer

# clock from the tester
create_clock -name clk -period 50 [get_ports clk]

# drivers
# The tester drives CLK, RST_N, TEST and GAIN with the 1 ns edges of the IP benches.
# HI and LO come from each comparator's output inverter (2 and 1 um wide), which
# is a little stronger than the sg13g2_inv_1 that stands in for it.
set_input_transition 1.0 [get_ports {clk rst_n test gain}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports {hi lo}]

# loads
# Every output drives one of the IP's buffers (sg13g2_buf_4 and inv_4 on TEST_EN
# and on GAIN_EN, buf_4 on CMP_CLK, buf_2 on PASS and DONE), so each load is their
# pin capacitance and about 5 fF of wire.
set_load 0.020 [get_ports {test_en gain_en}]
set_load 0.010 [get_ports {cmp_clk pass done}]

# asynchronous inputs
# RST_N and TEST are asynchronous to CLK and each goes to a two-flop
# synchroniser, so we only bound their delay and drop the hold check.
set_input_delay 0 -clock clk [get_ports {rst_n test}]
set_max_delay 5 -ignore_clock_latency -from [get_ports {rst_n test}]
set_false_path -hold -from [get_ports {rst_n test}]

# GAIN is a static pin whose only path is the gate to GAIN_EN. Timed from the
# clock edge with no input delay, that path gets the 5 ns budget of GAIN_EN below,
# and like the other tester pins it has no hold check.
set_input_delay 0 -clock clk [get_ports gain]
set_false_path -hold -from [get_ports gain]

# window comparators
# HI and LO change only after CMP_CLK rises, and are sampled on the next edge.
# Their earliest change is CMP_CLK's clock-to-output time plus the latch's. The
# comparator's unit bench decided within 1.04 ns at 1 mV past the threshold, and
# 10 ns also covers the strobe's way out and a slower decision closer to it.
set_input_delay -min 0.5 -clock clk [get_ports {hi lo}]
set_input_delay -max 10 -clock clk [get_ports {hi lo}]

# analog controls
# TEST_EN, GAIN_EN and CMP_CLK must reach their pins within 5 ns of the edge,
# which keeps the strobe inside the HI and LO budget above.
set_output_delay -max 45 -clock clk [get_ports {test_en gain_en cmp_clk}]
set_output_delay -min 0 -clock clk [get_ports {test_en gain_en cmp_clk}]

# tester outputs
# The tester reads PASS and DONE at the rising edge of CLK, as the testbench does,
# and 10 ns of the period are kept for its input setup and the wiring.
set_output_delay -max 10 -clock clk [get_ports {pass done}]
set_output_delay -min 0 -clock clk [get_ports {pass done}]

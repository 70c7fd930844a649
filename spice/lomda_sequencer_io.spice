* Sequencer in d_cosim with its bridges and output buffers

.subckt lomda_sequencer_io VDD VSS CLK RST_N TEST GAIN HI LO TEST_EN TEST_ENB GAIN_EN GAIN_ENB
+ CMP_CLK PASS DONE
+ vlogic=1.2

* input bridges
* The thresholds sit at 0.4 and 0.7 of vlogic. We set 0.1 ns in place of the 1 ns
* default delay so that the logic sees CLK about as soon as a kit flop would.
ainputs [%vd(CLK VSS) %vd(RST_N VSS) %vd(TEST VSS) %vd(GAIN VSS) %vd(HI VSS) %vd(LO VSS)]
+ [clk_d rst_n_d test_d gain_d hi_d lo_d] input_bridge
.model input_bridge adc_bridge in_low={0.4*vlogic} in_high={0.7*vlogic}
+ rise_delay=0.1n fall_delay=0.1n

* sequencer
* The 0.2 ns output delay stands for the clock-to-output time of a kit flop.
* Icarus runs only once in an ngspice process. A second tran, or a circuit sourced
* again, gets a sequencer that never moves and only a warning, so every screen
* sequence needs its own ngspice run.
asequencer [clk_d rst_n_d test_d gain_d hi_d lo_d] [test_en_d gain_en_d cmp_clk_d pass_d done_d]
+ sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/lomda_sequencer_cosim.vvp"] delay=0.2n

* output bridges
* Edges of 0.2 ns, like a kit gate's, drive the buffers. The high level is vlogic,
* which the instance sets to its supply ({vdd}). A buffer on a supply other than
* vlogic still works because its first inverter restores the level.
aoutputs [test_en_d gain_en_d cmp_clk_d pass_d done_d]
+ [%vd(test_en_a VSS) %vd(gain_en_a VSS) %vd(cmp_clk_a VSS) %vd(pass_a VSS) %vd(done_a VSS)]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vlogic} out_undef={0.5*vlogic}
+ t_rise=0.2n t_fall=0.2n

* output buffers
* The network's gain switches are about as large as its test switches, so
* GAIN_EN gets the same buf_4 and inv_4 as TEST_EN.
xtest_en TEST_EN test_en_a VDD VSS sg13g2_buf_4
xtest_enb TEST_ENB test_en_a VDD VSS sg13g2_inv_4
xgain_en GAIN_EN gain_en_a VDD VSS sg13g2_buf_4
xgain_enb GAIN_ENB gain_en_a VDD VSS sg13g2_inv_4
xcmp_clk CMP_CLK cmp_clk_a VDD VSS sg13g2_buf_4
xpass PASS pass_a VDD VSS sg13g2_buf_2
xdone DONE done_a VDD VSS sg13g2_buf_2

.ends

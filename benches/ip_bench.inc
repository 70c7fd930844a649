* Lomda IP bench circuit: supply, references, clock, 1 kohm sources and the ADC load
.include ../spice/lomda_ip.spice
.include ../spice/lomda_analog.spice
.include ../spice/lomda_ota.spice
.include ../spice/lomda_feedback.spice
.include ../spice/lomda_window.spice
.include ../spice/lomda_sequencer_io.spice

* supply and references
vdd vdd 0 {vdd}
rvcmo vcmo_s vcmo 100
vcmo vcmo_s 0 {vdd/2}
rvcmi vcmi_s vcmi 100
vcmi vcmi_s 0 0.2
iref vdd iref 10u

* 20 MHz clock and reset, 1 ns edges through 100 ohm
vclk clk_s 0 pulse(0 {vdd} 24n 1n 1n 24n 50n)
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 200n 0 201n {vdd})
rrst rst_s rst_n 100
rtest test_s test 100
rgain gain_s gain 100

* GAIN level for decks that hold it, 0 for a gain of 2 and 1 for a gain of 4
.param gain=0

xdut vdd 0 inp inn outp outn vcmo vcmi iref clk rst_n test gain pass done lomda_ip vlogic={vdd}
cloadp outp 0 2p
cloadn outn 0 2p
cpass pass 0 50f
cdone done 0 50f

Lomda thd: 1 Vpp differential output at 250 kHz, normal mode
.include ../spice/lomda_analog.spice
.include ../spice/lomda_ota.spice
.include ../spice/lomda_feedback.spice
.include ../spice/lomda_window.spice

.include normal_mode.inc

* 1 Vpp differential output at either gain, from 1 kohm sources
vinp inp_s 0 sin(0.2 {0.125/(1+gain)} 250k)
vinn inn_s 0 sin(0.2 {-0.125/(1+gain)} 250k)
rsp inp_s inp 1k
rsn inn_s inn 1k

xdut vdd 0 inp inn outp outn vcmo vcmi iref ten tenb gen genb cmp_clk hi lo lomda_analog
cloadp outp 0 2p
cloadn outn 0 2p

.save v(outp) v(outn)
.control
tran 2n 24u 0 5n
set wr_singlescale
set wr_vecnames
wrdata thd.txt v(outp) v(outn)
.endc
.end

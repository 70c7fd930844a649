* THD at 1 Vpp and 250 kHz, thd_transistors
vinp inp_s 0 sin(0.2 0.125 250000.0)
vinn inn_s 0 sin(0.2 -0.125 250000.0)
rsp inp_s inp 1k
rsn inn_s inn 1k
xota vdd 0 sump sumn outp outn outp outn vcmo iref tail_hi tail_lo th_hi th_lo lomda_ota
xfeedback 0 inp inn sump sumn outp outn vcmi ten tenb gen genb lomda_feedback
* normal-mode load
cloadp outp 0 2p
cloadn outn 0 2p
xwire_outp outp 0 cparasitic C=30f
xwire_outn outn 0 cparasitic C=30f

.save v(outp) v(outn)
.control
tran 2e-09 2.4e-05 0 5e-09
wrdata thd.txt v(outp) v(outn)
.endc
.end

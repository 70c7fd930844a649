Lomda ota_ac: open-loop gain and gain-bandwidth of the op-amp core alone
* Each output carries 2 pF and the feedback network. The inputs reach the network through
* 1 MH, which closes the loop at DC only, and take the test tone through 1 F.
.include ../spice/lomda_ota.spice
.include ../spice/lomda_feedback.spice

.include normal_mode.inc

* 1 kohm sources at the input common mode
vin in_s 0 0.2
rsp in_s inp 1k
rsn in_s inn 1k

xota vdd 0 sump sumn outp outn outp outn vcmo iref tail_hi tail_lo th_hi th_lo lomda_ota
xfeedback 0 inp inn sumpn sumnn outp outn vcmi ten tenb gen genb lomda_feedback
cloadp outp 0 2p
cloadn outn 0 2p

* window threshold currents drawn as in the IP, so the outputs sit where they do there
rthp outp th_hi 2.7k
rthn outn th_lo 2.7k
rtailp vdd tail_hi 10k
rtailn vdd tail_lo 10k

* open loop for the signal
lbreakp sump sumpn 1meg
lbreakn sumn sumnn 1meg
cdrivep sump drivep 1
cdriven sumn driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5

.control
op
ac dec 20 10 2g
let a_db = db((v(outp)-v(outn))/(v(sump)-v(sumn)))
meas ac gain_db find a_db at=10
meas ac gbw when a_db=0
let gbw_mhz = gbw/1e6
print gbw_mhz
.endc
.end

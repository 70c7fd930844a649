Lomda offset: both inputs at 0.2 V, output offset over the noise gain (3, or 5 at a gain of 4)
.include ../spice/lomda_analog.spice
.include ../spice/lomda_ota.spice
.include ../spice/lomda_feedback.spice
.include ../spice/lomda_window.spice

.include normal_mode.inc

* inputs at the common mode from 1 kohm sources
vin in_s 0 0.2
rsp in_s inp 1k
rsn in_s inn 1k

xdut vdd 0 inp inn outp outn vcmo vcmi iref ten tenb gen genb cmp_clk hi lo lomda_analog
cloadp outp 0 2p
cloadn outn 0 2p

* noise gain, which the control block reads as a node
vnoise_gain noise_gain 0 {3+2*gain}

* A sample stuck with both outputs at a rail reads no differential offset at all, so any
* sample whose output common mode is more than 20 mV from VCMO prints 1 V of offset instead.
.control
op
let vos_mv = 1000*(v(outp)-v(outn))/v(noise_gain)
let cm_error_mv = 1000*abs((v(outp)+v(outn))/2-v(vcmo))
if cm_error_mv > 20
  let vos_mv = 1000
end
print vos_mv cm_error_mv
.endc
.end

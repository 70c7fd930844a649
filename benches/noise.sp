Lomda noise: closed-loop output noise density, normal mode with the window off
* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is
* an estimate from .noise at the operating point. In normal mode the window is off and its
* clock is held low.
.include ../spice/lomda_analog.spice
.include ../spice/lomda_ota.spice
.include ../spice/lomda_feedback.spice
.include ../spice/lomda_window.spice

.include normal_mode.inc

* differential input from 1 kohm sources at 0.2 V common mode
* The input-referred figures are referred to vdiff, so they hold the two sources' own noise.
vcm in_cm 0 0.2
vdiff in_d 0 dc 0 ac 1
einp inp_s in_cm in_d 0 0.5
einn inn_s in_cm in_d 0 -0.5
rsp inp_s inp 1k
rsn inn_s inn 1k

xdut vdd 0 inp inn outp outn vcmo vcmi iref ten tenb gen genb cmp_clk hi lo lomda_analog
cloadp outp 0 2p
cloadn outn 0 2p

* Probes of the resistor noise, apart from the amplifier: an rppd and an ideal resistor,
* each fed by a current source. The product of output and input noise is 4kT for any
* resistor, so their ratio is 1 when the kit's rppd makes its thermal noise.
iprobe_rppd 0 probe_rppd dc 0 ac 1
xprobe_rppd probe_rppd 0 0 rppd w=2e-6 l=7.47e-6 m=1 b=0
iprobe_ideal 0 probe_ideal dc 0 ac 1
rprobe_ideal probe_ideal 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A sweep leaves two plots, its spectrum and then its totals, and a single frequency one, so
* the probes run first and take noise1 and noise2, and the spectrum is noise3.

* resistor noise probes
noise v(probe_rppd) iprobe_rppd lin 1 100k 100k
let product = onoise_spectrum*inoise_spectrum
noise v(probe_ideal) iprobe_ideal lin 1 100k 100k
let rppd_noise_ratio = noise1.product/(onoise_spectrum*inoise_spectrum)
print rppd_noise_ratio

* spectrum, 1 kHz to 100 MHz
noise v(outp,outn) vdiff dec 20 1k 100meg
setplot noise3
wrdata noise.txt onoise_spectrum inoise_spectrum

* at the tone frequency
noise v(outp,outn) vdiff lin 1 250k 250k
let out_density_nv = 1e9*onoise_spectrum
let in_density_nv = 1e9*inoise_spectrum
print out_density_nv in_density_nv

* integrated over the band, 10 kHz to 2 MHz
noise v(outp,outn) vdiff dec 50 10k 2meg
let out_rms_uv = 1e6*onoise_total
let in_rms_uv = 1e6*inoise_total
print out_rms_uv in_rms_uv
.endc
.end

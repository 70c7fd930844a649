Design failures
===============

Each entry is a failure met while the first cut was brought up, with its cause and fix. Figures
are from schematic runs at the named corner.

Common-mode feedback saturated at balance
-----------------------------------------
The first cut folded the CMFB current 1:1 into the load reference. At balance the reference needed
almost the whole tail current of the two CMFB pairs, so the pairs sat fully steered and the output
common mode settled 117 mV below VCMO at tt. The fold mirror is now 1:2, so the pairs balance with
half their tail current on each side.

Narrow-width threshold shift between mirror devices
---------------------------------------------------
A CMFB tail drawn as one 21.6 um finger carried 52 uA where 36 uA was meant, because its threshold
was 35 mV below that of the 3 um fingers of the reference. Every mirror now uses one finger width
(3 um for the L = 2.2 um NMOS devices, 6 um for the L = 1 um PMOS devices), and currents are set by
the finger count.

Common-mode loop phase margin of 34 degrees
-------------------------------------------
The common-mode loop crossed near 25 MHz, like the differential loop, while the pole of the load
reference node (the gates of three 40 um2 devices driven by one of them) sat near 57 MHz. The
reference now carries twice the load current, which doubles its gm for a third more capacitance.
A 1.9 pF capacitor from the sense node to ground halves the sense gain above 2 MHz against the
bypass capacitors, and Cc went from 0.66 pF to 1.0 pF. The common-mode margin is now 58 degrees at tt.

Open-loop gain read through the loop probe
------------------------------------------
The first ac bench took the open-loop gain as output over input voltage of the op-amp in the voltage
run of the loop probe. Above 20 MHz that ratio is dominated by the probe's load current through the
output impedance, and once the window loaded the outputs it never fell to 0 dB, so gbw_mhz had no
value. The bench now has a second copy whose inputs reach the feedback network through 1 MH (the
loop is closed at DC only) and take the test tone through 1 F.

Open-loop gain of 58.5 dB at ss, 85 C
-------------------------------------
With a 0.7 um input pair and a 0.8 um second stage the gain was 58.5 dB at ss_hot against 60 dB. The
pair is now 120/1 um and the second-stage drivers 40/1.2 um, which gives 61.7 dB there. The larger
input capacitance cost phase margin, which Cc of 1.0 pF and Cf of 0.38 pF restored.

Comparator tail cascodes in triode
----------------------------------
The cascoded 40 uA sinks under the comparator preamplifiers had 58 mV less than their saturation
voltage at ss, -40 C, because the preamp's common source sits near 0.25 V there. The tails are now
simple L = 2.2 um sinks. The CMFB tails had only 28 mV of margin at ss, -40 C, and their pairs went
from W/L 8 to 24. The VCN diode went from 1.2 um to 0.9 um wide, which gives the NMOS mirror bottoms
55 mV of margin at ss, -40 C.

Reference cascodes in triode at hot corners
-------------------------------------------
The cascode of each wide-swing reference stack carries the gate of its own bottom device, so its
VDS is the bottom's VGS less the bottom's VDS. At ss, 85 C and ff, 85 C this is less than its
saturation voltage. It only moves the mirror ratio by about a percent, so the two reference
cascodes are left out of the headroom figure, and the bench says so.

Double clock edges from the input bridges
-----------------------------------------
The adc_bridge gives an unknown level between its thresholds, and Icarus counted 0 to x to 1 as
two rising edges. Every flop was clocked twice per CLK edge and CMP_CLK shrank to sub-ns glitches.
The co-simulation wrapper now keeps each pin's last known level, which acts as hysteresis.

Screen trip at 3.9 mV instead of 4.5 mV
---------------------------------------
In the window the screen tripped at 11.7 mV of output offset, although the comparator alone
(with 1 kohm sources on both inputs) tripped at 13.4 mV. The positive gate sits behind the
2.7 kohm threshold resistor while the negative gate sat straight on OUTN, so kick-back from the
StrongARM latch settled differently on the two gates. A matching 2.7 kohm resistor in series with
the negative input brought the trip to 4.52 mV at tt.

Screen runs stopping at the test-mode edge
------------------------------------------
One screen sequence at tt stopped with 'timestep too small' exactly where TEST_EN rises and the
input switches change over. Every simulation now runs with rshunt=1e12, a 1 Tohm shunt on every
node, which removed the failure and moves no figure.

Hysteresis of the first comparator hold latch
---------------------------------------------
A NAND SR latch straight on the StrongARM outputs gave several mV of hysteresis, because its input
capacitance depends on the held state and loaded the two latch nodes unequally. Each latch output
now drives an inverter in front of a NOR SR pair, with a dummy inverter to keep the sides alike.

Comparator offset of 1.07 mV
----------------------------
The first comparator sizing gave an own-offset sigma of 1.07 mV, from too small a preamplifier pair
and the 2 nm length error of minimum-length cross-coupled devices. The preamp pair is now 96/1.5 um
with 25 kohm loads, and the cross-coupled devices are 0.3 um long, which gives 0.53 mV over
20 samples at tt.

Screen trip shifted by the part's own offset
--------------------------------------------
Under mismatch the injected offset at the trip moves by the amplifier's own offset, which is
0.64 mV sigma, so the figure would judge the amplifier and not the screen. Each screen step now reads
the output offset in normal mode, before the screen starts, and the trip is the whole input offset
at the boundary. The own offset is the intercept of a line through the steps, since the noise gain
is 3.015 and not exactly 3.

Load cascode out of saturation at ff, 85 C
------------------------------------------
The headroom bench gave the load cascode 38 mV less than its saturation voltage at ff, 1.08 V,
85 C, and the open-loop gain fell to 60.6 dB there. The load stack needs about 115 mV more at
85 C than at -40 C, because the saturation voltages of both devices grow with temperature, while
D1P is the second stage's Vgs and hardly moves. The VCN diode ran in strong inversion and added
77 mV to the mid node between the cold and hot ends. The diode now runs near its
zero-temperature-coefficient current with a 55 mV rppd level shift, the bottoms are W/L 24 at
L = 1.5 um and the cascodes W/L 144, and every bias family shares one density. The least margin
at the five corners is now 54 mV (ff, 85 C, the load reference bottom).

Reference bottoms short of headroom
-----------------------------------
Once the load stack was lowered, the bottoms of the two wide-swing reference stacks (Mref and
Mlref) had only 33 mV of margin at ff, 85 C. Their gate sits barely above the mid node there, so
the reference cascode works in triode and pulls ref_mid down. The reference cascodes are now four
and six times the cascode density, which keeps their mid nodes within 10 mV of the loads'.

Common-mode phase margin of 48 degrees at ff, 85 C
--------------------------------------------------
The sense attenuator (Catten against the bypass capacitors and the pairs' own gate capacitance)
made a pole-zero pair near 1 to 3 MHz whose lag reached the crossover, and the 1.7 pF of gate on
LREF put its pole near 70 MHz. Lowering the crossover with more attenuation made it worse. The
attenuator is gone, the pairs are degenerated by 5.2 kohm and shortened to L = 1 um, and the load
bottoms moved to L = 1.5 um, which halves the LREF capacitance. The margin is now 57.4 degrees at
the worst crossing (ff, 1.32 V, 85 C, passives bcs) and 58.4 degrees at ff_hot.

Output common mode 44 mV high
-----------------------------
With 14 kohm of degeneration the common-mode pairs needed 44 mV of input to carry the current
imbalance that the fixed share and the fold ratio left, and the output common mode sat 44 mV
above VCMO at tt. The imbalance also grows with the supply, through the output resistance of the
common-mode tails. The degeneration is now 5.2 kohm and the fixed share three 4.5 um fingers, so
the output common mode stays between -3 and +14 mV of VCMO from ss, 1.08 V to ff, 1.32 V.

THD at ss, 85 C set by the second-stage driver
----------------------------------------------
Centring the output common mode took 3 dB off the THD at ss, 85 C, because the error had been
lifting the negative peak. At 1.08 V the output swings down to 0.29 V. The first driver (60/1.2 um)
had a Vdsat of 0.285 V at ss, 85 C, and the third harmonic came from its output conductance at that
trough. More loop gain moved it by under 1 dB, and a wider driver of that length lowered D1P until
the load cascodes left saturation at ff, 85 C. On the extracted core it read -73.3 dBc at ss_hot at
a gain of 2 and -68.4 dBc at a gain of 4 (trial network with 40 units of Rf and Cf of 17 x 17 um).

The driver is now 31/0.25 um in 8 fingers of 3.875 um. The short, narrow channel raises its
threshold from 0.22 V to 0.34 V at tt, which holds D1P at 0.43 V at ff_hot, while its Vdsat at
ss_hot falls to 0.21 V. The finger width counts as much as W/L: at 28/0.25 um, 4 fingers of 7 um
read -72.3 dBc at a gain of 4 and 8 fingers of 3.5 um read -70.2 dBc. Wider drivers gave less
distortion but less headroom (32 um in 8 fingers -73.5 dBc with the cascodes at 53.8 mV at ff_hot,
36/0.25 um in 8 fingers -75.7 dBc at 38.6 mV). Those trials were schematic runs. On the extracted
core the THD at ss_hot is now -78.3 dBc at a gain of 2, which meets the stretch, and -72.9 dBc at
a gain of 4. The headroom at ff_hot stays 53.9 mV, set by the load reference, and the open-loop
gain at ss_hot falls from 63.8 to 61.5 dB through the short driver's output conductance.

Start-up judged against its own end
-----------------------------------
The startup figure measured each copy against its own final values, so a copy with IREF at zero
that rested at 0.20 V read as settled at once. Each copy is now judged against VCMO and against
the differential output of a copy started from its DC operating point, and a copy that is still
outside the band at the end of the record fails the bench.

Output common mode outside the start-up band at ff, 1.32 V
----------------------------------------------------------
Once the start-up figure judged the common mode against VCMO, the start-up bench failed at ff,
1.32 V, -40 C with the passives at wcs, because the output common mode sat 14.8 mV above VCMO and
never entered the 10 mV band. The common-mode tails' output conductance raises the pairs' current
with the supply, and the 5.2 kohm degeneration turned that into 25 mV of common-mode error a volt.
The pairs are now W/L 72, which lifts their tails further above saturation, the degeneration is
3.9 kohm and the fixed share 11.1 um, and the error stays between -7 and +8 mV.

Reference cascodes not found in the extracted netlist
-----------------------------------------------------
On the extracted core the headroom bench read -40 mV at tt, from the fingers of the IREF reference
cascode. Magic writes drain and source of a finger either way round, and the bench recognised a
reference cascode by its drain carrying the gate of the device below it. It now takes drain and
source as a pair and reads 69.1 mV there, the same as the schematic.

Screen of the extracted core seven times slower
-----------------------------------------------
Magic's extraction writes each of the core's 840 fingers as a transistor of its own, and one screen
sequence of the extracted core took about 120 s against 17 s once its fingers are merged, which
would have made the 20-sample mismatch row alone take over an hour of CI. The project now signs off on the same
extraction with the parallel fingers of each device merged, which keeps every net and wiring
capacitor and simulates as fast as the schematic. A time step of at most 10 ns in the screen's
transient took another third off.

Model settling 10 to 15 % off the transistors
---------------------------------------------
The first model had one second pole and one zero. Fitted to the open-loop gain of the extracted
core, it left a 10 to 15 % error in the closed-loop 1 % settling time, because the Miller
compensation's left-half-plane zero and the pair of poles near 250 MHz trade against each other
around the loop's crossover. The model now has a second pole pair and two signed zeros, and the
fit settles within 1.5 % of the transistors at every corner.

Model settling 19 to 30 % off on steps near 1 % overshoot
---------------------------------------------------------
On copies of the circuit whose step overshoots by 0.8 % and 1.2 % (the feedback capacitors scaled
to about 0.6 of their area), the model settled 3.7 % and 29.9 % away from the transistors. The 1 %
settling time jumps by 40 % between the two copies, and the model's overshoot stayed just under
1 % on the second. Two things were wrong in the fit. The bench counted the common-mode sense
resistors and their bypass capacitors as load, although they belong to the op-amp, which put the
model's gain 5 % high with 4 degrees less lag at crossover. And the input admittance was one
capacitance and one conductance, where the transistors' conductance rises from 2.6 to 107 uS
between 20 and 300 MHz. The sense sources now sit inside the probes, and each input carries a
fitted branch (a capacitance through a pole pair and one zero). The two copies now agree within
0.94 % and 0.11 %, and the corners within 0.11 %.

Normal-mode supply current high at the fast corners
---------------------------------------------------
The supply bench read 1.72 mA in normal mode at tt against 1.59 mA in test mode, and up to 0.32 mA
more in normal mode at the fast corners. The window's two SR hold latches have no reset, and the
transient's DC start left each at its balance point, Q and QB both near 0.72 V, where both of its
inverters conduct (0.16 mA a latch at ff, 1.32 V, -40 C); the first test sequence flips them, so
test mode read right. A part's latches fall to one side from noise as the supply comes up. The
supply bench now starts both latches in the state that a decision inside the window leaves, and
the two modes read 1.587 and 1.588 mA at tt.

Model THD 2 to 8 dB under the transistors
-----------------------------------------
The model records read 2 to 8 dB less THD at 1 Vpp and 250 kHz than the thd bench (-80.8 dBc on
the model against -73.2 dBc on the extracted core at ss, 85 C). The model's only nonlinearities
were its swing and slew limits, while the transistors' third harmonic comes from the second
stage losing gain as each output nears its driver's saturation voltage, well inside the swing.
The model now carries the second stage's gain against each side's output level, fitted at each
corner to an open-loop DC sweep, and the model bench holds the two THD figures within 3 dB
(row model_thd_error).

Gain profile sweep too coarse
-----------------------------
The open-loop sweep that gives the swing steps the input by 0.25 mV, which moves the output by
0.37 V at a gain of 1460, so the transfer curve had four points across the whole swing. The bench
now runs a second sweep of 2.5 uV steps over 5 mV about the closed loop's input, with the
first-stage nodes probed, so that each side's second-stage gain is read against its own level.

Model THD set by the output limit
---------------------------------
With the gain profile in place of the dominant node's conductance, the model read -74.3 dBc at
ss, 85 C against -73.3 dBc on the extracted core, but 2.7 dB of that came from the soft output
limit x / (1 + x^6)^(1/6). The limit sits behind the dominant pole, so at 250 kHz the loop
weighs its distortion by the integrator's gain (about 14 times at the third harmonic). With the
limit sharpened to the 12th power the model read -77.0 dBc. In the transistors the op-amp's
input error at the third harmonic was 1.9 times what the DC transfer alone gives, because the
extra first-stage swing that the lost gain needs charges the driver's gate and the Miller
capacitor together. The node's pole with the outputs held is 571 kHz, against the 970 kHz that
the Miller capacitor alone would give. The bench now measures that pole in a third ac run of the
open loop, and the model weighs the lost gain with it.

Model output common mode 7 mV high
----------------------------------
At ss, 85 C the transistors hold their output common mode 7.2 mV under VCMO, while the model's
loop held VCMO exactly. Both knees of the gain profile are absolute levels, so the model's low
peak sat 7 mV further from its knee and read 0.7 dB too little THD. The model now takes the
transistors' common-mode error from the closed loop's operating point (cm_offset).

Exponential knees miss the low-THD corners
------------------------------------------
The first law let the lost gain grow exponentially toward each rail. It fitted ss, 85 C within
1 % rms, but at 1.2 V and 1.32 V the gain falls gradually far from the rail and steeply near it,
which no exponential follows: the fit left 6.7 % rms at ff, -40 C and stopped the bench, and tt
read 4.6 dB too little THD. The lost gain now grows as a power of the output's nearness to its
rail, fitted over the 0.4 V a side that the records use, which follows every corner within
2.6 % rms. At ff, -40 C the fit takes a power under 1 and puts the low side's half-gain level
above the operating point, which stands for a gentle loss and is not a knee.

Model records stopped at the plots
----------------------------------
A records run at tt stopped after 2.5 minutes of simulation because matplotlib was not installed
(it is in doc/requirements.txt, not in the CI's requirements). The records now check for it
before the model runs.

Comparator netlist with its old ports
-------------------------------------
When the comparator took its enable pins EN and ENB, xschem exited with code 10 and printed
nothing, because it writes a leaf's ports in the order of the leaf's symbol, and the comparator's
hand-drawn symbol still had the eight old pins. It wrote the netlist anyway, with the new switches
under the old port line, and the next make took that file as up to date. The comparator's symbol
is now typed out by xschem/make_symbols.py like the other leaves', each leaf netlist depends on
its symbol, and a test checks that the symbol and the schematic have the same pins.

Model bench's open-loop step stopped with the window on the outputs
-------------------------------------------------------------------
Once the model bench loaded the outputs with the window in its off state, the large open-loop step
stopped with 'timestep too small' at some corners, at or just after the first point of the input's
edge, and which corners failed changed with any small change of the deck, even the order of two
netlist lines. Each comparator alone ran. A smaller time step, other integration orders, 100 Newton
iterations a point, a stricter pivot threshold and looser tolerances each cured one corner and
broke another. The deck closes the loop at DC through 1 MH and drives the inputs through 1 F. At a
step of picoseconds the inductor's L/dt of 1e18 lies beyond double precision beside the rest of the
matrix, and each capacitor's 0.3 C of charge rounds to a false current of about 0.1 mA. The large
step now runs with 1 mH and 1 nF, which pass under 20 uA and keep the step within 0.5 % over its
60 ns. It then ran at every corner, and the slew rate moved by at most 0.2 % (ff_hot). The hold
latches, which an operating point can leave at their balance point, start decided.

Off comparator leaking through its held pair
--------------------------------------------
While the model bench's step failed, the preamp pair's common source in the off window looked
like a suspect, since it floats between the off pair and the open tail switch, and a small NMOS
was added to hold it at VSS. It was not the cause. Worse, it set the pair at a Vgs of 0, where the
long, low-threshold pair leaked 1.3 to 3.5 uA a comparator through its loads at 85 C (unit bench
at ff, 1.08 V, 85 C, passives wcs, and at tt, 1.08 V, 85 C), against the bench's limit of 1 uA.
Left floating, the common source rises until the pair cuts itself off, and the same crossings
drew 9 to 55 nA. The hold device is gone.

Gain monitor racing the stimulus in the sequencer testbench
-----------------------------------------------------------
The first check of GAIN_EN in the sequencer testbench looked 1 ns after each change of GAIN,
TEST_EN or reset. The stimulus in reset also stepped GAIN every 1 ns, so the check raced the next
step and counted 4 failures on correct RTL. The check now looks 0.5 ns after a change, which still
gives a netlist's zero-delay gates time to settle and comes before any input moves again.

Open loop in the network bench at a gain of 4
---------------------------------------------
The network bench first read a gain of 36602 with GAIN high. Inside ``.control``, ``alter vgain
dc={vdd}`` set 0 V, because braces are not evaluated there, so both gain switches were off and the
ideal amplifier ran open loop. The bench now reads the supply after an ``op`` into a variable and
alters the source to that. Two more traps of the control language were met in the same bench:
``echo name$var\_suffix`` reads a variable called ``var_suffix`` (``name{$var}_suffix`` works), and
a vector of one ``ac`` run cannot be read after the next analysis, so it is carried in a ``set``
variable.

Model's open-loop fit missed at ss, -40 C with the short driver
---------------------------------------------------------------
With a short driver (28/0.25 um in 4 fingers in that trial) and the old 2.1 kohm nulling resistor,
the model bench stopped at ss_cold on the extracted core because its open-loop fit left an rms
error of 0.034 against 0.03. The driver's larger gm had moved the resistor's zero down to 54 to 82
MHz in the left half-plane, the open-loop gain levelled off until 420 to 740 MHz, and the fit,
which runs to 1.5 times that frequency, met poles that its one pole pair and two zeros cannot
follow. Rz is now 1.3 kohm (2 x 10 um), which puts the zero at 90 to 160 MHz with the final
driver. The fit leaves at most 0.012 (ss_cold), and the differential margin is at least 78.3 deg
and the common-mode margin at least 58.9 deg on the extracted core.

Shorted nulling resistor no longer fails the differential margin
----------------------------------------------------------------
The planted fault that lands the Miller capacitors on the outputs was caught at 59.2 deg at
ff_hot with the long driver. The short driver has about a tenth of the old gate area on D1P and
D1N, so the output stage's second pole moves far up, and without Rz the differential margin on
the extracted core still reads 65.9 deg at ff_cold, its lowest, against 60 deg. The common-mode
margin falls to 52.2 deg at ff_hot and also passes. The fault stays in as a missed case.

Tail fault voiding the model bench at ss, 85 C
----------------------------------------------
With the short driver, the planted fault that draws the first-stage tail with 8 of its 18 fingers
was no longer caught. At ss_hot the model bench stopped, because the gain-profile fit left an rms
error of 0.0515 against its 0.05, and a run that stops gives no value, so the slew row read as an
error there instead of a miss, and signoff counts no catch from an error. The slew rate is read off
the transistors' large step and needs no fit. The bench now prints it in any case, and a model that
cannot be fitted prints 1000 for the settling and THD agreement, which fails both rows. With the
fault the bench reads 29.5 V/us at ss_hot (``signoff sim ... model --corner ss_hot`` on a patched
copy), under the 45 V/us of the row.

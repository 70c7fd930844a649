# Lomda

Lomda is a fully differential baseband amplifier for the ADC of a low-IF receiver on IHP SG13G2.
It runs from one 1.2 V supply (1.08 to 1.32 V) on sg13_lv devices, from -40 to 85 C, and drives
each ADC input (2 pF) at 1 Vpp differential with a closed-loop gain of 2, or of 4 with the pin GAIN
high. A built-in offset screen compares the output offset in a test mode against a window of plus
and minus 13.5 mV and gives the production tester a PASS bit, so no precision instrument is needed.
Test mode always runs at a gain of 2, whatever GAIN says, so the screen trips at the same 4.5 mV of
input offset in both settings. Outside test mode the window is switched off: it draws no current
and hangs only a resistor into a floating node on each output.

The op-amp is a two-stage Miller design. Its bias generator and its first-stage loads are
wide-swing cascode current mirrors. The common-mode feedback folds its correction into the
reference of the load mirror, so no CMFB device touches a first-stage node.

```
            +------------------- lomda_analog ---------------------------------------+
 INP --S1--+--Rin 9k--+-----------+                         +-- Rf 20k || 2 Cf --G2--+
           |          |  SUMP     |   lomda_ota             +-- Rf 40k ||   Cf --G4--+
  VCMI--1k--S2        +---->[ lomda_input ]->[ lomda_output ]---+--> OUTP ------------+-> 2 pF
                      |  SUMN     |     ^        ^  Cc, Rz  |   |                     |
 INN --S1--+--Rin 9k--+---->      |     |        |          |   +--> OUTN ------------+-> 2 pF
  VCMI--1k--S2                    |  [ lomda_cmfb ] <-- SENSEP, SENSEN (tied to OUTP, OUTN)
                                  |  [ lomda_bias ] <-- IREF
                                  +-------------------------+
   OUTP, OUTN --> lomda_window: 2 x lomda_comparator (hi, lo) --> HI, LO
   CLK, RST_N, TEST, GAIN --> lomda_sequencer (SystemVerilog, d_cosim)
                          --> TEST_EN, GAIN_EN (GAIN and not TEST_EN), CMP_CLK, PASS, DONE
```

G2 and G4 are the gain switches on the summing-node side, closed by GAIN_EN's complement and by
GAIN_EN. The feedback paths of the N side mirror those drawn for the P side.

The five leaf cells are xschem schematics in `xschem/`. The levels above them are hand-written
SPICE in `spice/`, the sequencer is `rtl/lomda_sequencer.sv`, and the benches are plain ngspice
decks and short Python commands in `benches/` with their measurement code in `lomda/`. The op-amp
core lomda_ota (bias, input stage, output stages and common-mode feedback) is drawn in Magic by the
Tcl scripts in `layout/`, one a leaf and one that places and wires them. The window and the
feedback network stay schematic. The op-amp and the window also have a Verilog-A model in `model/`,
and the sequencer goes through the kit's stock OpenROAD flow with the configuration in `flow/`. The
datasheet is `doc/datasheet.rst`.

Every figure comes from one of three views:

- **schematic**: the xschem leaves with the kit's junction areas and estimated wire loads, and the
  SPICE levels above them.
- **extracted**: lomda_ota as drawn, extracted by Magic, with the parallel fingers of each device
  merged into one that keeps Magic's instance parameters.
- **model**: the Verilog-A model, with parameters that the model bench fits to the extracted core
  at each corner under the normal-mode load (2 pF, the output wire and the window, off).

![lomda_ota as drawn, 232 x 140 um](doc/plots/lomda_ota_layout.png)

## Commands

```
make setup     # packages for a fresh machine (apt, as root) and the project's Python in build/venv
make           # build from source and run the main job, the system bench at tt
```

`make setup` installs make, patch and python3-venv from Debian, makes a virtual environment in
`build/venv` from the system's own `python3` and installs `requirements.txt` and
`doc/requirements.txt` into it. Debian's python3 refuses a pip install into itself (externally
managed, PEP 668), so nothing goes into the system's Python. The build, every bench command and post
that `signoff` runs, and the tests use `build/venv/bin/python`. `make clean` removes it with the
rest of the build tree.

`make` netlists the schematics, builds the sequencer for ngspice's d_cosim, compiles the Verilog-A
model, draws and extracts the core, and runs the whole IP at tt: a 250 kHz tone through the
amplifier and then the offset screen. It prints the closed-loop gain, PASS and DONE. `make test`
is the test command, and CI (`bash .ci/run`) runs it: the Python tests, our own measurement of the
layout rules LU.b and the wide-metal spacing (`layout/rules.py`), `signoff run` on both
configurations in `signoff/`, and then the list of open items in `signoff/pending`. The sign-off
run includes the model bench at every corner and the sequencer's stock OpenROAD flow
(`flow/run.sh`, about 90 s).

Records too long for CI are make targets, and each writes its results into `doc/`:

```
make plots           # every plot of the datasheet from runs, model records included (about 45 minutes)
make model-records   # THD against frequency and amplitude on the model at both gains, doc/model_records.rst
make screen-sweep    # the screen at every 0.25 mV of offset at tt, doc/screen_sweep.rst
make results RESULTS_RUN="..."   # doc/results.rst from the last whole signoff run
```

The project needs the sign-off command `signoff`, which is installed on the machine. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list. `signoff/lomda.toml` holds the whole circuit with the core extracted,
`signoff/lomda_ota.toml` the drawn core alone (DRC in the kit's deck, LVS, and its unity-gain
frequency).

The extraction that both configurations simulate is Magic's, run by `signoff extract`, with the
parallel fingers of each device merged into one (`layout/merge_fingers.py`). Magic writes each of
the 840 fingers as a transistor of its own, which made a screen sequence about seven times slower than on
the schematic. The merged netlist has the same nets, devices and wiring capacitors, and runs as
fast as the schematic. Each merged device keeps every instance parameter that Magic wrote on its
fingers other than the sizes (pre_layout=0, which takes the kit's schematic estimate of overlap
capacitance out because the wiring is extracted), and fingers that disagree on one stop the build.

## Results

The figures below come from one CI run (`bash .ci/run` on a clean clone with an empty HOME and
only the system's directories on PATH, 26.5 minutes on 8 cores, with `make plots` running beside it)
of commit d7495fb. The View column names what was simulated. "Extracted" is the op-amp core as its
extracted layout, with the window comparators, the feedback network and the sequencer's output
buffers as schematics, which signoff's own table calls schematic. "Model" rows come from the model
bench, whose Verilog-A model is fitted at each corner to the extracted core under the normal-mode
load. Each corner is named by its process, supply and temperature: tt (1.2 V, 27 C), ss_hot
(1.08 V, 85 C, passives wcs), ss_cold (1.08 V, -40 C, passives wcs), ff_cold (1.32 V, -40 C,
passives bcs) and ff_hot (1.08 V, 85 C, passives bcs). Rows marked "gain 4" run with GAIN high,
which every deck takes from its gain parameter. `doc/results.rst`, written from the same run by
`make results`, has every row with more digits.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| Open-loop gain, full load (dB) | at least 60 | 65.1 | 61.5 | 64.0 | 67.5 | 62.7 | extracted | met |
| Unity-gain frequency of the open loop, full load (MHz) | at least 50 | 363 | 167 | 548 | 566 | 158 | extracted | met |
| Unity-gain frequency of the open loop, core alone (MHz) | at least 50 | 362 | 165 | 547 | 565 | 157 | extracted, core alone | met |
| THD, 1 Vpp at 250 kHz (dBc) | at most -70 (stretch -76) | -88.8 | -78.2 | -82.3 | -95.7 | -80.9 | extracted | met, stretch met |
| THD, 1 Vpp at 250 kHz, gain 4 (dBc, own row) | at most -70 | -85.2 | -72.9 | -81.5 | -92.3 | -76.6 | extracted | met |
| Offset sigma, 50 samples (mV) | at most 1.5 (stretch 1.0) | 0.67 | | | | | extracted | met, stretch met |
| Screen trip, both signs (mV) | 3 to 6 | 4.43 | 4.90 | 4.80 | 3.96 | 4.10 | extracted | met |
| Screen trip, 20 mismatch samples (mV, own row) | 3 to 6 | 3.89 to 5.02 | | | | | extracted | met |
| Screen with GAIN high, 3.5 mV passes and 6 mV fails, missed expectations (own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Screen after power-up, missed expectations (own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Supply current, larger of normal and test mode (mA) | at most 2.1 | 1.59 | | | | | extracted | met |
| Closed-loop gain, whole circuit (V/V) | 1.98 to 2.02 | 1.9965 | | | | | extracted | met |
| Closed-loop gain, whole circuit, gain 4 (V/V, own row) | 3.96 to 4.04 | 3.9865 | | | | | extracted | met |
| Missed expectations, whole circuit, gain 2 and gain 4 (gain 4 own row) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | extracted | met |
| Differential phase margin, gain 2 and gain 4 (deg, gain 4 own row) | at least 60 | 82.6, 84.2 | 85.6, 88.0 | 87.9, 88.9 | 79.1, 79.9 | 77.7, 79.5 | extracted | met |
| Common-mode phase margin, gain 2 and gain 4 (deg, gain 4 own row) | at least 50 | 69.0, 69.0 | 69.6, 69.8 | 73.6, 73.7 | 67.7, 67.5 | 58.8, 58.7 | extracted | met |
| GAIN change, 1 % settling, up and down (us, own row) | at most 1 | 0.076, 0.051 | 0.099, 0.051 | 0.091, 0.052 | 0.056, 0.047 | 0.062, 0.049 | extracted | met |
| GAIN change, least distance of an output from a rail (mV, own row) | at least 100 | 320 | 258 | 252 | 382 | 273 | extracted | met |
| Start-up (us) | at most 5 | 0.63 | 0.65 | 0.67 | 0.69 | 0.52 | extracted | met |
| Headroom, least VDS - Vdsat (mV, own row) | at least 50 | 70.1 | 68.6 | 61.1 | 71.9 | 53.9 | extracted | met |
| Model against transistors, 1 % settling time (%) | at most 10 | 0.03 | 0.04 | 0.01 | 0.06 | 0.11 | model | met |
| Model's first-stage slew rate (V/us, own row) | at least 45 | 76.1 | 63.9 | 68.2 | 89.2 | 81.5 | model | met |
| Model against transistors, THD at 1 Vpp and 250 kHz (dB, own row) | at most 3 | 0.1 | 1.0 | 0.0 | 0.2 | 1.0 | model | met |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | | | RTL | met |
| Sequencer flow, routing, DRC and antenna violations | 0 | 0 | | | | | routed block | met |
| Sequencer flow, worst setup and hold slack, slow and fast, 5 % derate (ns) | at least 0 | 3.69, 0.124 | | | | | routed block | met |
| Sequencer bench on the synthesised and final netlists (own rows) | 0 | 0, 0 | | | | | gate level | met |
| lomda_ota DRC errors, LVS | 0, match | 0, match | | | | | layout | met |

The unity-gain frequency of the open loop is the 0 dB crossing of the ac bench, with the loop
opened at the summing nodes. Above the nulling resistor's zero the gain stays near 0 dB, so this
crossing lies well above the gain-bandwidth product of the -20 dB/decade region, which sets the
loop gain in band.

The supply row takes the larger of the two modes. At tt normal mode draws 1.502 mA and test mode
1.589 mA, because the window is off outside test mode. With GAIN high the IP draws 1.503 mA in
normal mode at tt (supply bench in `make plots` at e0a6bc6).

The short second-stage driver (31/0.25 um, against 60/1.2 um before) took the THD at ss_hot from
-73.3 to -78.2 dBc at a gain of 2 and from -68.4 to -72.9 dBc at a gain of 4, and it costs about
2 dB of open-loop gain. The ac bench's open-loop gain is the specification's row at a gain of 2.
With GAIN high the summing nodes sit lower and the same bench reads 59.3 dB at ss_hot (ac bench at
87ad6dd, outside CI), which no row holds.

The verdict of that run is SIGNOFF OPEN for `signoff/lomda.toml`, because the one item that failed
stands in `signoff/pending`, and SIGNOFF PASS for `signoff/lomda_ota.toml`. Every row of both
configurations was met (33 of 33 on the whole circuit). Of the six planted faults five were caught: missing sense bypass
capacitors (common-mode phase margin), a first-stage tail drawn with 8 of its 18 fingers (the
model's slew rate), the forcing of a gain of 2 in test mode left out of the sequencer (the screen
with GAIN high), a floating output-stage bias in the layout (LVS), and a majority of two in the
sequencer. The shorted nulling resistor is no longer caught. The short driver leaves so little
gate capacitance on the first-stage nodes that the loop keeps 65.9 degrees of differential margin
without Rz, so no row sees it, and it stands in the pending list as a listed miss. The crossings
outside the sign-off corners in `doc/crossings.rst` and the screen sweep in `doc/screen_sweep.rst`
are records of the earlier driver at a gain of 2, and `doc/model_records.rst` holds the model's
long THD records at both gains.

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
make plots           # every plot of the datasheet from runs, model records included (about 30 minutes)
make model-records   # THD against frequency and amplitude on the model, doc/model_records.rst
make screen-sweep    # the screen at every 0.25 mV of offset at tt, doc/screen_sweep.rst
make results RESULTS_RUN="..."   # doc/results.rst from the last whole signoff run
```

The project needs the sign-off command `signoff`, which is installed on the machine. Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list. `signoff/lomda.toml` holds the whole circuit with the core extracted,
`signoff/lomda_ota.toml` the drawn core alone (DRC in the kit's deck, LVS, and its gain-bandwidth).

The extraction that both configurations simulate is Magic's, run by `signoff extract`, with the
parallel fingers of each device merged into one (`layout/merge_fingers.py`). Magic writes each of
the 840 fingers as a transistor of its own, which made a screen sequence about seven times slower than on
the schematic. The merged netlist has the same nets, devices and wiring capacitors, and runs as
fast as the schematic. Each merged device keeps every instance parameter that Magic wrote on its
fingers other than the sizes (pre_layout=0, which takes the kit's schematic estimate of overlap
capacitance out because the wiring is extracted), and fingers that disagree on one stop the build.

## Results

The figures below come from one CI run (`bash .ci/run` on a clean clone with an empty HOME,
20.0 minutes on 8 cores, with `make plots` running beside it) of commit 4a2e6a5. The View column names what was simulated. "Extracted"
is the op-amp core as its extracted layout, with the window comparators, the feedback network and
the sequencer's output buffers as schematics, which signoff's own table calls schematic. "Model"
rows come from the model bench, whose Verilog-A model is fitted at each corner to the extracted
core under the normal-mode load. Each corner is named by its process, supply and temperature: tt
(1.2 V, 27 C), ss_hot (1.08 V, 85 C, passives wcs), ss_cold (1.08 V, -40 C, passives wcs), ff_cold
(1.32 V, -40 C, passives bcs) and ff_hot (1.08 V, 85 C, passives bcs). `doc/results.rst`, written
from the same run by `make results`, has every row with more digits.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | View | Status |
|---|---|---|---|---|---|---|---|---|
| Open-loop gain, full load (dB) | at least 60 | 67.6 | 63.8 | 67.5 | 70.1 | 64.1 | extracted | met |
| Gain-bandwidth, full load (MHz) | at least 50 | 197 | 151 | 256 | 267 | 143 | extracted | met |
| Gain-bandwidth, core alone (MHz) | at least 50 | 197 | 151 | 256 | 267 | 143 | extracted, core alone | met |
| THD, 1 Vpp at 250 kHz (dBc) | at most -70 | -89.0 | -73.3 | -83.4 | -95.9 | -76.6 | extracted | met |
| THD, stretch (dBc) | at most -76 | -89.0 | -73.3 | -83.4 | -95.9 | -76.6 | extracted | missed at ss_hot |
| Offset sigma, 50 samples (mV) | at most 1.5 (stretch 1.0) | 0.70 | | | | | extracted | met, stretch met |
| Screen trip, both signs (mV) | 3 to 6 | 4.43 | 4.90 | 4.80 | 3.96 | 4.10 | extracted | met |
| Screen trip, 20 mismatch samples (mV, own row) | 3 to 6 | 3.91 to 5.05 | | | | | extracted | met |
| Screen after power-up, missed expectations (own row) | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Supply current, larger of normal and test mode (mA) | at most 2.1 | 1.59 | | | | | extracted | met |
| Closed-loop gain, whole circuit (V/V) | 1.98 to 2.02 | 1.9972 | | | | | extracted | met |
| Missed expectations, whole circuit | 0 | 0 | 0 | 0 | 0 | 0 | extracted | met |
| Differential phase margin (deg) | at least 60 | 81.0 | 83.8 | 89.1 | 78.1 | 73.7 | extracted | met |
| Common-mode phase margin (deg) | at least 50 | 69.3 | 69.8 | 75.4 | 68.2 | 58.2 | extracted | met |
| Start-up (us) | at most 5 | 0.63 | 0.65 | 0.67 | 0.69 | 0.52 | extracted | met |
| Headroom, least VDS - Vdsat (mV, own row) | at least 50 | 69.1 | 68.2 | 60.4 | 70.5 | 53.9 | extracted | met |
| Model against transistors, 1 % settling time (%) | at most 10 | 0.06 | 0.07 | 0.13 | 0.03 | 0.04 | model | met |
| Model's first-stage slew rate (V/us, own row) | at least 45 | 74.5 | 62.5 | 67.4 | 86.1 | 77.4 | model | met |
| Model against transistors, THD at 1 Vpp and 250 kHz (dB, own row) | at most 3 | 1.3 | 0.4 | 0.8 | 0.3 | 0.1 | model | met |
| Sequencer bench failures, unknown outputs after reset | 0 | 0, 0 | | | | | RTL | met |
| Sequencer flow, routing, DRC and antenna violations | 0 | 0 | | | | | routed block | met |
| Sequencer flow, worst setup and hold slack, slow and fast, 5 % derate (ns) | at least 0 | 3.77, 0.117 | | | | | routed block | met |
| Sequencer bench on the synthesised and final netlists (own rows) | 0 | 0, 0 | | | | | gate level | met |
| lomda_ota DRC errors, LVS | 0, match | 0, match | | | | | layout | met |

The supply row takes the larger of the two modes. At tt normal mode draws 1.502 mA and test mode
1.589 mA, because the window is off outside test mode. The window off also takes its load off the
outputs, which raised the gain-bandwidth at tt from 168 MHz (ac bench at 47fec07, before the
window was switched off, outside CI) to 197 MHz. With Magic's pre_layout=0 kept on the merged
devices and the window off, the common-mode phase margin at ff_hot is 58.2 degrees, against
53.6 degrees in the CI run of cf2e547.

The verdict of that run is SIGNOFF PASS for both `signoff/lomda.toml` and
`signoff/lomda_ota.toml`. The five planted faults were all caught: a shorted nulling resistor
(phase margin, 59.2 degrees at ff_hot), missing sense bypass capacitors (common-mode phase margin)
and a first-stage tail drawn with 8 of its 18 fingers (the model's slew rate, 28 V/us at ss_hot)
in the circuit, a floating output-stage bias in the layout (LVS), and a majority of two in the
sequencer. The pending list names the THD stretch row, which gates nothing, and the programmable
gain setting that the specification leaves for later. The crossings outside the sign-off corners
are recorded in `doc/crossings.rst`, the model's long THD records in `doc/model_records.rst` and a
dense sweep of the screen in `doc/screen_sweep.rst`.

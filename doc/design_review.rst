Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan.
They worked concrete cases through it by hand and reported only faults they could show. A second
reading of the plan added case C1, and a review of the first whole circuit, read as landed and run
on its own benches at the corners and at crossings, added cases F1 to F3. A review of the drawn
core, the model and the flow, run on its own CI, added cases G1 to G4, and a review of the plan
for the second gain setting and the window off in normal mode added H1 and H2. A review of the
window off and the model's linearity, which ran the project's CI on a clean clone, added J1.
A reading of the documents added L1. The table keeps each case, how serious it was, what changed
in the design and which run covers it. Figures are from the CI run of ``signoff run`` with the
core extracted, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - CMFB pair drains on the first-stage nodes. At ff, -40 C, 1.32 V the first-stage node falls
       below the CMFB pair's source and the CMFB devices leave saturation.
     - serious
     - The CMFB pairs' VCMO-side currents fold through a PMOS mirror into LREF, the reference of the
       load mirror. No CMFB device touches a first-stage node. The second stage holds the
       first-stage nodes between 0.43 V (ff) and 0.53 V (ss).
     - headroom bench at every corner (row headroom, 50 mV), which finds its devices by their nets
       in the extracted netlist; ac bench at every corner
   * - R2
     - Both outputs at VDD at ss, -40 C. The starved input pair gives about 9 uA a side, so a larger
       fixed share in the loads keeps the outputs stuck.
     - serious
     - The fixed share is 12 of the 90 uA in LREF, 6 uA a load, and the fold sets the rest.
     - startup bench at every corner, with 1 us and 10 us ramps and a start with both outputs at VDD
   * - R3
     - Offset budget without the feedback network's mismatch, with 0.5 um rppd and small loads.
     - serious
     - Rin, Rf and the 1 kohm replica are 2 um wide units, interdigitated in layout. Loads are
       54 um2 at W/L 24, the input pair 270 um2. CMFB mismatch moves only the common mode.
     - offset bench, 50 samples at tt (row offset_sigma). The same 50 samples of the schematic with
       MOS mismatch off and resistor mismatch on gave a sigma of 0.18 mV, the resistors' share, run
       once outside CI from the sample decks of ``signoff sim ... offset --samples 50``.
   * - R4
     - S1 as a transmission gate outside the loop, at 130 ohm and a 4:1 resistance swing, gives
       -61 to -64 dBc.
     - serious
     - S1 is one NMOS switch, W/L 920, 9 ohm at tt and about 19 ohm at ss, -40 C, 1.08 V. The last
       Rin unit is shortened by 9 ohm.
     - thd bench at ss_cold (row thd). Run once outside CI on the schematic with S1 replaced by a 9 ohm
       resistor: -89.2 dBc against -83.6 dBc with S1, so S1 alone is near -85 dBc there.
   * - R5
     - Gain-bandwidth of 32 to 55 MHz with a truly long pair and the second pole left out.
     - serious
     - 90 uA tail, pair W/L 120 at L = 1.5 um, second pole with C1 in the budget.
     - ac bench at every corner (row gbw), and the core alone in ``signoff/lomda_ota.toml``
   * - R6
     - The ac bench cannot open the common-mode loop while the sense resistors sit on OUTP and OUTN
       inside the op-amp.
     - serious
     - lomda_ota brings the sense resistors out as SENSEP and SENSEN, tied to the outputs in
       lomda_analog. The probes sit between the output pins and everything they drive.
     - ac bench. The planted fault no_sense_bypass leaves the bypass capacitors out of schematic and
       layout. In a run of the faulty copy outside CI, pm_cm_deg fell to -18.7 degrees at tt on
       the extracted core, and CI catches the fault.
   * - R7
     - The 1 % settling time jumps where the step's overshoot crosses 1 %, so the model row fails
       near 71 degrees of phase margin.
     - serious
     - Cf across Rf cancels the pole of the input capacitance, so the closed-loop step of the
       design is first order and overshoots by less than 0.01 % at every corner. The model has a
       second pole pair, two signed zeros and a fitted input branch, so it follows the transistors
       on both sides of the jump. The step is 0.1 V differential, small enough to stay linear.
     - model bench at every corner (row model_settling). Two recorded steps from copies with Cf at
       0.597 and 0.572 of its area, where the transistors overshoot by 0.80 % and 1.18 % and settle
       in 39.3 and 54.9 ns, agree with the model within 0.94 % and 0.11 % (tests/test_model_steps.py).
       With Cc at 0.9 and 1.1 of its area at tt (``python3 -m lomda.model_steps --miller 0.9 1.1``,
       outside CI) the model settles within 0.005 % and 0.09 % of the transistors.
   * - R8
     - TEST held high through power-up: the five decisions fall while the outputs are still at a
       rail, and a part with 10 mV of offset passes.
     - moderate
     - The sequencer ignores TEST for 128 clocks after RST_N rises.
     - sequencer bench case with TEST high through reset (row logic_bench), and the power_up bench
       at every corner (row screen_power_up): TEST high through a 1 us ramp and RST_N released as
       VDD arrives, a part with 10 mV of offset must fail and one with none must pass.
   * - R9
     - Stepping every offset value in the screen bench costs over an hour of CPU a corner.
     - moderate
     - The screen bench bisects for each sign, eight sequences a sign, two signs side by side, with
       the time step held to 10 ns. The core's extraction has its parallel fingers merged, which
       makes a screen sequence of the extracted core as fast as one of the schematic. Measured
       outside CI at ff_hot, the screen bench took 140 s with the merged netlist, and one
       sequence of Magic's netlist of single fingers took about seven times as long as on the merged one.
     - screen bench at every corner; the time of the whole CI run is in the README
   * - C1
     - Comparator mismatch has no budget, so parts can screen outside 3 to 6 mV while every row
       passes.
     - serious
     - The comparator is sized for an input-referred offset sigma of at most 0.7 mV (96/1.5 um
       preamp pair, 25 kohm loads, latch pair behind a gain of 8.5). It showed 0.53 mV in 20
       fixed-seed samples at tt on its own bench. A resistor matching R_TH in front of its negative
       input keeps latch kick-back from shifting the trip. The screen bench takes each part's own
       offset out of its trip, read in normal mode in every step.
     - own row screen_trip_mismatch: both trip points in every sample of a 20-sample fixed-seed
       mismatch run at tt, held to 3 to 6 mV
   * - F1
     - The startup figure judged each copy against its own final values. With IREF at zero in the
       10 us ramp copy, the outputs sat at 0.20 V and the bench printed settle2_us = 0 at tt.
     - serious
     - Each copy is judged against VCMO and against the differential output of a fourth copy
       started from its DC operating point. A copy still outside the 10 mV band at the end of the
       record fails the bench.
     - pytest cases with a copy that never starts and one that settles off its DC start, both of
       which must fail; the bench itself, with IREF at zero in the 10 us copy, failed at tt on the
       schematic in a run outside CI; row startup at every corner
   * - F2
     - The load cascode was 38 mV short of saturation at ff, 1.08 V, 85 C and the open-loop gain
       fell to 60.6 dB there. At ss_hot the least margin was 28 mV. The headroom row ran only at
       the two cold corners.
     - serious
     - The VCN diode runs near its zero-temperature-coefficient current with a small rppd level
       shift, so the mid nodes follow the bottoms' saturation voltage over temperature. Loads are
       W/L 24 at L = 1.5 um, cascodes W/L 144, the bias families share one density, and the
       reference cascodes are four and six times wider so that they work in triode at ff, 85 C
       without pulling their mid nodes down.
     - row headroom at every corner; ac bench at ff_hot; the crossings (least margin 51.1 mV at
       ss_cold_bcs)
   * - F3
     - The common-mode phase margin was 49.2 degrees at ff, 1.08 V, 85 C and 49.4 degrees at ss,
       1.08 V, 85 C with passives bcs, and the differential margin fell to 69 degrees there.
     - serious
     - No sense attenuator, whose pole-zero pair lay near the crossover. The CMFB pairs are
       degenerated by 3.9 kohm, which lowers the crossover to near 10 MHz, and the load bottoms'
       shorter L halves the capacitance on LREF.
     - row phase_margin_cm at every corner (ff_hot is now one), and the crossings (57.2 degrees at
       ss_hot_bcs, 52.6 degrees at ff_hot_hv)
   * - G1
     - The merged extraction was not Magic's. Magic writes pre_layout=0 on every finger, and the
       merge dropped it, so each merged device fell back to the kit's pre_layout=1 and counted its
       overlap capacitance a second time on top of the extracted wiring. The gain-bandwidth read
       158 MHz at tt instead of 168 MHz, the common-mode phase margin 53.6 degrees at ff_hot
       instead of 56.4, and the model was fitted to that netlist.
     - moderate
     - ``layout/merge_fingers.py`` carries every instance parameter that is not a size onto the
       merged device, and refuses a group whose fingers disagree on one, or a finger with m.
     - pytest cases in ``tests/test_merge_fingers.py``: pre_layout=0 on every merged device, and
       fingers that disagree are refused. The ac bench on the corrected extraction at 47fec07
       (``signoff sim ... ac``, outside CI) read 167.7 MHz at tt and 56.4 degrees at ff_hot. Every
       row of the CI run named in the README runs on it.
   * - G2
     - The window was powered and hung on the outputs in normal mode. Its preamp tails never
       switched off, and at a large differential output the conducting preamp device went into
       triode, so each output carried 0.5 to 3.4 pF that flipped with the signal, and 80 uA was
       spent for nothing. The model was fitted without the window.
     - moderate
     - Outside TEST_EN each comparator's preamp gates are cut from R_TH and R_MATCH by identical
       20/1 um NMOS switches and held at VSS beyond them, and its tail and threshold sinks are
       switched at their drains (case H2). Each output then sees one 2.7 kohm resistor into a
       floating node. The model bench loads the outputs with the window off.
     - THD at 1 Vpp and 1 MHz at tt, one run each of the thd bench with its tone at 1 MHz, outside
       CI: -72.8 dBc with the window as built (47fec07) and -79.9 dBc with the window off. The
       comparator unit bench at ss_cold draws 0.06 nA with the window off. The supply row prints
       both modes, and the screen and gain rows run with the window as the IP drives it.
   * - H1
     - THD at a gain of 4, ss_hot, 1 Vpp, 250 kHz. The noise gain rises from 3 to 5 and takes 4.4 dB
       of loop gain, and a trial with the feedback string doubled read -68.3 dBc. A Miller
       capacitance that shrinks at a gain of 4 would take the common-mode margin at ff_hot to
       about 43 degrees.
     - serious
     - Cc is unchanged. The second-stage driver is now 31/0.25 um in 8 fingers instead of
       60/1.2 um, so its higher threshold keeps D1P and D1N up for the load cascodes while its
       saturation voltage at ss, 85 C (0.21 V) stays under the 0.29 V output trough. Rz fell from
       2.1 to 1.3 kohm to keep the zero, which the driver's larger gm moves into the left
       half-plane, clear of the crossover. The attempts are in ``doc/failures.rst``.
     - rows thd_gain4, phase_margin_dm_gain4 and phase_margin_cm_gain4 at every corner, in the CI
       run named in the README: THD at a gain of 4 of -72.9 dBc at ss_hot (-85.2 at tt), and a
       common-mode margin of 58.7 degrees at ff_hot at a gain of 4 against 58.8 at 2. The gain-2
       THD at ss_hot is -78.2 dBc, which meets the stretch limit.
   * - H2
     - The window off in normal mode, read literally. Gates clamped while the 2.7 kohm threshold
       and matching resistors stay on the outputs load each output with 1.35 kohm and cost about
       15 dB of open-loop gain. A switch at the window's input pins carries the 5 uA threshold
       current and adds its resistance to the threshold. A minimum-length transmission gate cannot
       conduct at VCMO at ss, -40 C.
     - serious
     - The switches sit between each preamp gate and its resistor, where no DC flows. They are long
       NMOS devices (20/1 um, 680 ohm at VCMO at ss, -40 C, 1.08 V), the same on both inputs. The
       threshold sink's switch carries the 5 uA in series with the sink, so its drop (45 mV) comes
       out of the sink's headroom, not out of the threshold.
     - screen rows at every corner with the window waking from off (screen_trip, screen_power_up,
       screen_trip_mismatch). At ss_cold, the first corner run, the trip stayed at 4.80 mV. Gain
       row with the window off at every corner.
   * - G3
     - The offset row could pass a broken part. The offset deck took (v(outp) - v(outn)) / 3 from
       the operating point, so a mismatch sample stuck with both outputs at a rail read 0 mV and
       lowered the sigma.
     - moderate
     - The deck compares the output common mode with VCMO. A sample more than 20 mV away prints an
       offset of 1000 mV, which fails the row whatever the other samples read.
     - ``tests/test_offset_bench.py`` runs the committed deck on a stand-in part: outputs at a
       rail, or 25 mV off VCMO, must print 1000 mV, and a part 15 mV off keeps its offset. In the
       50 samples at tt the common-mode error was 0.17 to 9.4 mV (``signoff sim ... offset`` at
       7db1ee0, outside CI).
   * - G4
     - The screen's injected offset replaced the input devices' own mismatch. ``alter
       @...[delvto]=x`` overwrote the kit's draw, so the INP half of the pair's own offset was lost
       from every mismatch sample (own-offset sigma 0.44 to 0.46 mV in 10-sample runs at ss_cold
       and ff_hot, against 0.70 mV from the offset row).
     - minor
     - The screen reads each INP device's drawn delvto and alters it to the drawn value plus the
       shift.
     - ``tests/test_screen.py`` checks the generated lines and runs them in ngspice on two devices
       with drawn thresholds of +2 and -3 mV. Row screen_trip_mismatch in the CI run of 4a2e6a5: trips from 3.91 to 5.05 mV in the 20
       samples at tt, whose own offsets now spread with a sigma of 0.57 mV.
   * - J1
     - The README's set-up failed on a fresh Debian 13 machine. Its python3 is the system's 3.13,
       which refuses a pip install into itself (externally managed environment, PEP 668), so
       ``make setup`` stopped before anything was built when only the system's directories were
       on PATH and HOME was empty.
     - serious
     - ``make setup`` installs python3-venv with apt, makes a virtual environment in
       ``build/venv`` from the system's ``python3`` and installs ``requirements.txt`` and
       ``doc/requirements.txt`` into it. The build, every bench command and post that signoff
       runs, the rules script and the tests use ``build/venv/bin/python``.
     - ``.ci/run`` on a clean clone with PATH set to
       ``/usr/local/sbin:/usr/local/bin:/usr/sbin:/usr/bin:/sbin:/bin``, an empty HOME and
       CI=true, in the CI run named in the README: the set-up made the environment from
       /usr/bin/python3 (3.13) and the run went on through the build, the tests and both
       sign-off configurations.
   * - L1
     - VCMO given only as VDD/2, though its source impedance is inside the common-mode loop; the
       open loop's 0 dB crossing called gain-bandwidth.
     - moderate
     - VCMO from 100 ohm or less; the crossing named the open loop's unity-gain frequency.
     - documents alone

Crossings
=========

The sign-off corners put process, supply, temperature and the passives together in five fixed
ways. The specification's ranges allow other crossings, and a block that works at every corner can
still stop working at one of them. Each block's shortest bench was therefore run once, outside CI,
at the crossings below. The op-amp core ran extracted (Magic's extraction with merged fingers, as
in sign-off), the comparator as a schematic. A crossing is reached by adding it as a corner to a
copy of ``signoff/lomda.toml`` and running ``signoff sim ... --samples 0`` on the bench, so the
models, start-up file and options are those of sign-off.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Supply (V)
     - Temperature (C)
     - rppd, MIM
     - Why
   * - ss_hot_bcs
     - ss
     - 1.08
     - 85
     - bcs
     - slow transistors with fast passives, hot
   * - ss_cold_bcs
     - ss
     - 1.08
     - -40
     - bcs
     - slow transistors with fast passives, cold
   * - ff_hot_wcs
     - ff
     - 1.08
     - 85
     - wcs
     - fast transistors with slow passives, hot
   * - ff_cold_wcs
     - ff
     - 1.32
     - -40
     - wcs
     - fast transistors with slow passives, cold
   * - ff_hot_hv
     - ff
     - 1.32
     - 85
     - bcs
     - fast and hot at the high supply
   * - tt_hot_lv
     - tt
     - 1.08
     - 85
     - typical
     - typical transistors, hot, low supply

Slow and cold at the low supply (ss_cold) and fast and hot at the low supply (ff_hot) are sign-off
corners, so CI covers them.

Results
-------

The op-amp, screen and whole-IP figures are from the extracted core at 4a2e6a5, with Magic's
pre_layout=0 kept on the merged devices and the window off in normal mode, run once outside CI
with ``signoff sim ... headroom ac thd startup system screen power_up --corner CROSSING``. The
limits are those of the sign-off rows.

These runs predate the second gain setting and the short second-stage driver (31/0.25 um, Rz
1.3 kohm), and they have not been repeated on the core as it now stands. They describe the long
driver (60/1.2 um, Rz 2.1 kohm) at a gain of 2. The short driver's own figures are at the five
sign-off corners, at both gains, in the CI run that the README names.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot_bcs
     - ss_cold_bcs
     - ff_hot_wcs
     - ff_cold_wcs
     - ff_hot_hv
     - tt_hot_lv
     - Limit
   * - Least VDS - Vdsat (mV)
     - 59.2
     - 51.1
     - 58.2
     - 81.2
     - 53.4
     - 68.3
     - at least 50
   * - Open-loop gain (dB)
     - 63.5
     - 67.3
     - 64.3
     - 70.4
     - 67.3
     - 64.0
     - at least 60
   * - Gain-bandwidth (MHz)
     - 130
     - 244
     - 164
     - 276
     - 149
     - 148
     - at least 50
   * - Differential phase margin (deg)
     - 74.1
     - 78.6
     - 83.6
     - 88.8
     - 73.3
     - 79.0
     - at least 60
   * - Common-mode phase margin (deg)
     - 62.9
     - 67.9
     - 65.9
     - 76.6
     - 56.7
     - 64.9
     - at least 50
   * - THD, 1 Vpp at 250 kHz (dBc)
     - -74.7
     - -83.0
     - -75.2
     - -95.3
     - -89.8
     - -75.0
     - at most -70
   * - Start-up (us)
     - 0.47
     - 0.48
     - 0.74
     - 0.97
     - 0.67
     - 0.58
     - at most 5
   * - Output common mode, whole IP (mV from VCMO)
     - -5.8
     - -2.3
     - +0.5
     - +7.9
     - +7.0
     - -3.6
     - within 20
   * - Closed-loop gain, whole IP (V/V)
     - 1.976
     - 1.974
     - 2.014
     - 2.014
     - 1.978
     - 1.997
     - within 2.5 % of 2
   * - Screen trip, both signs (mV)
     - 4.01
     - 3.96
     - 5.04
     - 4.80
     - 4.15
     - 4.52
     - 3 to 6
   * - Power-up screen, missed expectations
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing and every row holds. The THD misses the -76 dBc stretch limit
at ss_hot_bcs (-74.7 dBc), ff_hot_wcs (-75.2 dBc) and tt_hot_lv (-75.0 dBc), all hot at the low
supply, for the same reason as at ss_hot (the long driver at the 0.29 V output peak, see the design
failures, which the short driver has since repaired at the corners). The stretch row gates nothing. The common-mode phase margin now meets the aim of
55 degrees of the corner work at every crossing (56.7 degrees at ff_hot_hv, 52.6 before).

The comparator's unit bench (``benches/comparator_unit.sp``, schematic, bench current sources for
its tail and threshold) was run on the comparator of 4a2e6a5 at all six crossings and at the five
corners, and it passed at all eleven. Its threshold lay between 12.1 mV (passives bcs) and
15.0 mV (passives wcs) and its own offset under 0.011 mV. Its decision delay at 1 mV beyond the
threshold was at most 1.03 ns (ss, -40 C). Switched off, it drew at most 55 nA (ff_hot_hv). Once
switched on, its first decision 20 ns later was right at eight of the eleven, and from 120 ns on
at the other three (ss_hot, ff_hot_wcs, tt_hot_lv), well inside the sequencer's 1.6 us wait.

Failures met at crossings
-------------------------

Two crossings failed while the corners were being closed, and both are mended:

* The common-mode phase margin was 49.4 degrees at ss_hot_bcs on the first circuit. The sense
  attenuator is gone and the pairs are degenerated. It read 57.2 degrees then and 62.9 degrees at
  4a2e6a5.
* With the start-up band tightened to VCMO, the start-up bench failed at ff_cold_wcs, because the
  output common mode sat 14.8 mV above VCMO there. The common-mode pairs were widened and their
  degeneration lowered, and it now sits 7.9 mV above.

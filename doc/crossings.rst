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

The op-amp, screen and whole-IP figures are from the extracted core of the revision that adds this
page. The limits are those of the sign-off rows.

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
     - 63.6
     - 67.3
     - 64.3
     - 70.4
     - 67.3
     - 64.1
     - at least 60
   * - Gain-bandwidth (MHz)
     - 96
     - 201
     - 129
     - 245
     - 110
     - 109
     - at least 50
   * - Differential phase margin (deg)
     - 68.8
     - 73.6
     - 78.3
     - 84.1
     - 67.9
     - 73.8
     - at least 60
   * - Common-mode phase margin (deg)
     - 57.2
     - 61.5
     - 60.4
     - 69.4
     - 52.6
     - 59.0
     - at least 50
   * - THD, 1 Vpp at 250 kHz (dBc)
     - -74.6
     - -82.9
     - -75.0
     - -93.9
     - -89.1
     - -74.9
     - at most -70
   * - Start-up (us)
     - 0.47
     - 0.49
     - 0.75
     - 0.98
     - 0.68
     - 0.59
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
     - 2.015
     - 2.014
     - 1.978
     - 1.997
     - within 2.5 % of 2
   * - Screen trip, both signs (mV)
     - 4.05
     - 3.96
     - 5.09
     - 4.85
     - 4.20
     - 4.52 to 4.57
     - 3 to 6
   * - Power-up screen, missed expectations
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

Every block works at every crossing and every row holds. Two aims of the corner work are missed at
crossings, and neither gates anything. The common-mode phase margin is 52.6 degrees at ff_hot_hv
against an aim of 55, and the THD is -74.6 dBc at ss_hot_bcs and -74.9 dBc at tt_hot_lv against
the -76 dBc stretch limit. Both come from the same place as at ss_hot (the driver at the 0.29 V
output peak, see the design failures).

The comparator's unit bench (``benches/comparator_unit.sp``, schematic, bench current sources for
its tail and threshold) decided correctly at all six crossings and at the five corners, with its
threshold between 12.1 mV (passives bcs) and 15.1 mV (passives wcs) and its own offset under
0.08 mV. Its decision delay at 1 mV beyond the threshold was at most 1.04 ns (ss, -40 C).

Failures met at crossings
-------------------------

Two crossings failed while the corners were being closed, and both are mended:

* The common-mode phase margin was 49.4 degrees at ss_hot_bcs on the first circuit. The sense
  attenuator is gone and the pairs are degenerated, and it now reads 57.2 degrees.
* With the start-up band tightened to VCMO, the start-up bench failed at ff_cold_wcs, because the
  output common mode sat 14.8 mV above VCMO there. The common-mode pairs were widened and their
  degeneration lowered, and it now sits 7.9 mV above.

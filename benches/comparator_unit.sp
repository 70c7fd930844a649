* lomda_comparator unit bench: threshold, decision delay, supply current and wake-up
* Needs the OSDI models loaded from .spiceinit, and the xschem netlist in
* build/xschem with its .subckt and .ends lines uncommented.
* Other corners swap the three .lib sections, .temp and vdd below.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/xschem/lomda_comparator.spice
.temp 27
.param vdd=1.2
.param vcm={vdd/2}
.option method=gear reltol=1e-4

* supply
Vsup VDD 0 {vdd}
Vmeter VDD VDD_CELL 0

* inputs through the source impedance
* Both sources toggle in the low phase at 90 ns and every 100 ns after.
Vinp SOURCE_P 0 pulse({vcm} {vcm} 90n 1n 1n 99n 200n)
Vinn SOURCE_N 0 pulse({vcm} {vcm} 90n 1n 1n 99n 200n)
Rsp SOURCE_P INP 1k
Rsn SOURCE_N INN 1k

* tail sink, 40 uA
Itail_ref VDD TAIL_BIAS 40u
Itail_cascode VDD TAIL_CASCODE 10u
XMTC TAIL_CASCODE TAIL_CASCODE 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
XMTRC TAIL_BIAS TAIL_CASCODE TAIL_REF_MID 0 sg13_lv_nmos w=32u l=0.5u ng=1 m=1
XMTR TAIL_REF_MID TAIL_BIAS 0 0 sg13_lv_nmos w=32u l=2u ng=1 m=1
XMTOC TAIL TAIL_CASCODE TAIL_MID 0 sg13_lv_nmos w=32u l=0.5u ng=1 m=1
XMTO TAIL_MID TAIL_BIAS 0 0 sg13_lv_nmos w=32u l=2u ng=1 m=1

* threshold sink, 5 uA
Ith_ref VDD TH_BIAS 5u
Ith_cascode VDD TH_CASCODE 2u
XMHC TH_CASCODE TH_CASCODE 0 0 sg13_lv_nmos w=0.5u l=8u ng=1 m=1
XMHRC TH_BIAS TH_CASCODE TH_REF_MID 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XMHR TH_REF_MID TH_BIAS 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
XMHOC TH TH_CASCODE TH_MID 0 sg13_lv_nmos w=8u l=0.5u ng=1 m=1
XMHO TH_MID TH_BIAS 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1

* enable, high from the start until the wake-up runs
Ven EN 0 pulse({vdd} {vdd} 200n 0.2n 0.2n 1 2)
Venb ENB 0 pulse(0 0 200n 0.2n 0.2n 1 2)

* clock, 20 MHz, through a standard-cell buffer
Vclk CLOCK_SOURCE 0 pulse(0 {vdd} 20n 0.5n 0.5n 49.5n 100n)
XCLOCK CLK CLOCK_SOURCE VDD 0 sg13g2_buf_2

* device under test and its next stage
XDUT VDD_CELL 0 INP INN TAIL TH CLK EN ENB OUT lomda_comparator
XLOAD OUT_LOAD OUT VDD 0 sg13g2_buf_1

.control
op
let vcm_value = v(vdd)/2
set vcm = "$&vcm_value"
set half = "$&vcm_value"
let supply_value = v(vdd)
set supply = "$&supply_value"
destroy all

* bisection on the source difference
* The difference is held over three clock cycles, and the majority of the
* three decisions counts. The first cycle starts from the operating point,
* where the hold latch sits half way.
set low = 0
set high = 0.04
set pin_low = 0
set pin_high = 0
set bracket_fail = 0
set mixed = 0
let step = 0
while step lt 13
  if step = 0
    let diff = $low
  else
    if step = 1
      let diff = $high
    else
      let diff = ($low + $high)/2
    end
  end
  let vp = $vcm + diff/2
  let vn = $vcm - diff/2
  set diff_value = "$&diff"
  set step_value = "$&step"
  alter @vinp[pulse] = [ $&vp $&vp 90n 1n 1n 99n 200n ]
  alter @vinn[pulse] = [ $&vn $&vn 90n 1n 1n 99n 200n ]
  tran 0.05n 320n
  meas tran out1 find v(out) at=115n
  meas tran out2 find v(out) at=215n
  meas tran out3 find v(out) at=315n
  meas tran vinp find v(inp) at=310n
  meas tran vinn find v(inn) at=310n
  meas tran vth find v(xdut.inp_g) at=310n
  let pin = vinp - vinn
  let drop = vinp - vth
  let up = (out1 gt $half) + (out2 gt $half) + (out3 gt $half)
  set pin_value = "$&pin"
  set drop_value = "$&drop"
  set up_value = "$&up"
  destroy all
  let step = $step_value
  let up = $up_value
  if up gt 0 & up lt 3
    let count = $mixed + 1
    set mixed = "$&count"
  end
  if step = 0
    set pin_low = $pin_value
    if up gt 0
      set bracket_fail = 1
    end
  else
    if step = 1
      set pin_high = $pin_value
      if up lt 3
        set bracket_fail = 1
      end
    else
      if up gt 1
        set high = $diff_value
        set pin_high = $pin_value
      else
        set low = $diff_value
        set pin_low = $pin_value
      end
    end
  end
  let step = step + 1
end
let threshold_mv = ($pin_low + $pin_high)/2*1000
let bracket_uv = ($pin_high - $pin_low)*1e6
let drop_mv = $drop_value*1000
let own_offset_mv = threshold_mv - drop_mv
let source_threshold = ($low + $high)/2
set source_value = "$&source_threshold"
echo "RESULT bracket_fail $bracket_fail mixed_runs $mixed"
echo "RESULT threshold_mv $&threshold_mv bracket_uv $&bracket_uv"
echo "RESULT ith_rth_mv $&drop_mv own_offset_mv $&own_offset_mv"

* delay at 1 mV beyond the threshold, both directions
* Cycles at 20 and 220 ns see 1 mV below, cycles at 120 and 320 ns 1 mV above.
let vp_low = $vcm + ($source_value - 1m)/2
let vp_high = $vcm + ($source_value + 1m)/2
let vn_low = $vcm - ($source_value - 1m)/2
let vn_high = $vcm - ($source_value + 1m)/2
alter @vinp[pulse] = [ $&vp_low $&vp_high 90n 1n 1n 99n 200n ]
alter @vinn[pulse] = [ $&vn_low $&vn_high 90n 1n 1n 99n 200n ]
tran 0.02n 420n
let delay_rise = -1
let delay_fall = -1
meas tran delay_rise trig v(clk) val=$half rise=4 targ v(out) val=$half td=320n rise=1
meas tran delay_fall trig v(clk) val=$half rise=3 targ v(out) val=$half td=220n fall=1
meas tran held_low find v(out) at=315n
meas tran held_high find v(out) at=418n
meas tran idd avg i(vmeter) from=120n to=320n
let delay_rise_ns = delay_rise*1e9
let delay_fall_ns = delay_fall*1e9
let idd_ua = idd*1e6
echo "RESULT delay_rise_ns $&delay_rise_ns delay_fall_ns $&delay_fall_ns"
echo "RESULT held_low $&held_low held_high $&held_high"
echo "RESULT idd_ua $&idd_ua"
let failed = ($bracket_fail gt 0) + (delay_rise lt 0) + (delay_fall lt 0)
let failed = failed + (delay_rise gt 10n) + (delay_fall gt 10n)
let failed = failed + (held_low gt $half) + (held_high lt $half)
set failed_awake = "$&failed"

* disabled, with the clock held low as in normal mode
alter @ven[pulse] = [ 0 0 200n 0.2n 0.2n 1 2 ]
alter @venb[pulse] = [ $supply $supply 200n 0.2n 0.2n 1 2 ]
alter @vclk[pulse] = [ 0 0 20n 0.5n 0.5n 49.5n 100n ]
tran 0.1n 300n
meas tran idd_off avg i(vmeter) from=100n to=300n
let idd_off_na = idd_off*1e9
echo "RESULT idd_off_na $&idd_off_na"
set idd_off_value = "$&idd_off_na"

* wake-up
* EN rises at 200 ns, 20 ns before a clock edge. The source difference sits 1 mV beyond the
* threshold, above and then below, and the decisions of the edges at 220 to 920 ns are read
* 95 ns after each edge. A failed measure leaves its old value in a loop, so each is preset.
alter @ven[pulse] = [ 0 $supply 200n 0.2n 0.2n 1 2 ]
alter @venb[pulse] = [ $supply 0 200n 0.2n 0.2n 1 2 ]
alter @vclk[pulse] = [ 0 $supply 20n 0.5n 0.5n 49.5n 100n ]
set last_wrong = -1
set lost = 0
destroy all
foreach side 1 -1
  let diff = $source_value + $side*1m
  let vp = $vcm + diff/2
  let vn = $vcm - diff/2
  alter @vinp[pulse] = [ $&vp $&vp 90n 1n 1n 99n 200n ]
  alter @vinn[pulse] = [ $&vn $&vn 90n 1n 1n 99n 200n ]
  tran 0.05n 1.02u
  let expected = $side gt 0
  let last = $last_wrong
  let missing = $lost
  let edge = 0
  while edge lt 8
    let at_time = 315n + edge*100n
    set at_value = "$&at_time"
    let decision = -1
    meas tran decision find v(out) at=$at_value
    if decision lt 0
      let missing = missing + 1
    end
    let high = decision gt $half
    if high ne expected
      if edge gt last
        let last = edge
      end
    end
    let edge = edge + 1
  end
  set last_wrong = "$&last"
  set lost = "$&missing"
  destroy all
end
let wake_ns = 20 + 100*($last_wrong + 1)
echo "RESULT wake_ns $&wake_ns last_wrong_edge $last_wrong lost_reads $lost"

* verdict
* Disabled, the cell may draw leakage only, well under 1 uA against its 40 uA.
let failed = $failed_awake + ($lost gt 0) + ($last_wrong ge 7) + ($idd_off_value gt 1000)
if failed gt 0
  echo "RESULT FAIL"
  quit 1
end
echo "RESULT PASS"
.endc
.end

Lomda ac: open-loop gain and loop margins under the full load
* Copy 1 has the loop probes between the op-amp's output pins and everything they drive,
* sense pins included. Tian's two runs per loop: T = q/(1-q), q = -(v(x) with Vi + i(Vi) with Ii).
* Copy 2 measures the open-loop gain. Its inputs reach the feedback network through 1 MH, which
* closes the loop at DC only, and take the test tone through 1 F.
.include ../spice/lomda_ota.spice
.include ../spice/lomda_feedback.spice
.include ../spice/lomda_window.spice

.include normal_mode.inc

* 1 kohm sources at the input common mode
vinp inp_s 0 0.2
vinn inn_s 0 0.2
rsp inp_s inp 1k
rsn inn_s inn 1k

xota vdd 0 sump sumn outp_a outn_a outp outn vcmo iref tail_hi tail_lo th_hi th_lo lomda_ota
xfeedback 0 inp inn sump sumn outp outn vcmi ten tenb gen genb lomda_feedback
xwindow vdd 0 outp outn cmp_clk ten tenb tail_hi tail_lo th_hi th_lo hi lo lomda_window
cloadp outp 0 2p
cloadn outn 0 2p

* copy 2, open loop for the signal
rvcmo2 vcmo_s vcmo2 100
rvcmi2 vcmi_s vcmi2 100
iref2 vdd iref2 10u
rsp2 inp_s inp2 1k
rsn2 inn_s inn2 1k
xota2 vdd 0 sump2 sumn2 outp2 outn2 outp2 outn2 vcmo2 iref2 tail_hi2 tail_lo2 th_hi2 th_lo2 lomda_ota
xfeedback2 0 inp2 inn2 sumpn2 sumnn2 outp2 outn2 vcmi2 ten tenb gen genb lomda_feedback
xwindow2 vdd 0 outp2 outn2 cmp_clk ten tenb tail_hi2 tail_lo2 th_hi2 th_lo2 hi2 lo2 lomda_window
cloadp2 outp2 0 2p
cloadn2 outn2 0 2p
lbreakp sump2 sumpn2 1meg
lbreakn sumn2 sumnn2 1meg
cdrivep sump2 drivep 1
cdriven sumn2 driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5

* loop probes
vip outp outp_a dc 0 ac 0
vin outn outn_a dc 0 ac 0
iip 0 outp dc 0 ac 0
iin 0 outn dc 0 ac 0

.control
op

* differential, voltage run
alter vip acmag=1
alter vin acmag=-1
ac dec 20 10 2g
let a_open = (v(outp2)-v(outn2))/(v(sump2)-v(sumn2))
let v_dm = (v(outp)-v(outn))/2

* differential, current run
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=-1
ac dec 20 10 2g
let q_dm = -(ac1.v_dm - (i(vip)-i(vin))/2)
let t_dm = q_dm/(1-q_dm)
let t_dm_db = db(t_dm)
let t_dm_deg = 180/pi*cph(t_dm)
let a_db = db(ac1.a_open)
meas ac gain_db find a_db at=10
meas ac gbw when a_db=0
meas ac f_dm when t_dm_db=0
meas ac phase_dm find t_dm_deg when t_dm_db=0
let gbw_mhz = gbw/1e6
let pm_dm_deg = 180+phase_dm
print gbw_mhz pm_dm_deg
set wr_singlescale
set wr_vecnames
let a_ol = ac1.a_open
wrdata ac_dm.txt t_dm a_ol

* common mode, voltage run
alter iip acmag=0
alter iin acmag=0
alter vip acmag=1
alter vin acmag=1
ac dec 20 10 2g
let v_cm = (v(outp)+v(outn))/2

* common mode, current run
alter vip acmag=0
alter vin acmag=0
alter iip acmag=1
alter iin acmag=1
ac dec 20 10 2g
let q_cm = -(ac3.v_cm - (i(vip)+i(vin))/2)
let t_cm = q_cm/(1-q_cm)
let t_cm_db = db(t_cm)
let t_cm_deg = 180/pi*cph(t_cm)
meas ac f_cm when t_cm_db=0
meas ac phase_cm find t_cm_deg when t_cm_db=0
let pm_cm_deg = 180+phase_cm
print pm_cm_deg
wrdata ac_cm.txt t_cm
.endc
.end

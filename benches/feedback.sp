Lomda feedback: closed-loop gain and bandwidth of the network in both settings, ideal amplifier
.include ../spice/lomda_feedback.spice

* supply and references
vdd vdd 0 {vdd}
vcmo vcmo 0 {vdd/2}
vcmi vcmi 0 0.2

* 1 kohm sources at the input common mode
vinp inp_s 0 dc 0.2 ac 0.5
vinn inn_s 0 dc 0.2 ac -0.5
rsp inp_s inp 1k
rsn inn_s inn 1k

* normal mode, gain 2
vten ten 0 0
vtenb tenb 0 {vdd}
vgain gain_en 0 0
vgainb gain_enb 0 {vdd}

xfeedback 0 inp inn sump sumn outp outn vcmi ten tenb gain_en gain_enb lomda_feedback

* ideal amplifier
* One VCVS per side holds the summing nodes together and the output common mode at VCMO. The
* summing-node common mode is left to the network, as the core leaves it.
eoutp outp vcmo sump sumn 1e6
eoutn outn vcmo sumn sump 1e6

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

* gain 2 then gain 4
* Each setting measures under its own names, since a failed measure keeps its old value in a loop.
foreach gain 2 4
  if $gain = 4
    alter vgain dc=$supply
    alter vgainb dc=0
  end
  * off switch
  * Its channel current is the leakage, and it reaches the output through the active string.
  op
  let sum_cm = (v(sump)+v(sumn))/2
  if $gain = 2
    let leak_pa = 1e12*@n.xfeedback.xg4p.nsg13_lv_nmos[ids]
  else
    let leak_pa = 1e12*@n.xfeedback.xg2p.nsg13_lv_nmos[ids]
  end
  let offset_uv = 1e6*$gain*10e3*abs(leak_pa)*1e-12
  echo sum_cm$gain = $&sum_cm
  echo off_leak{$gain}_pa = $&leak_pa
  echo leak_shift{$gain}_uv = $&offset_uv

  ac dec 20 1k 1g
  let closed = abs(v(outp)-v(outn))
  let closed_db = db(v(outp)-v(outn))
  meas ac gain$gain find closed at=1k
  meas ac gain{$gain}_db find closed_db at=1k
  let edge_db = gain{$gain}_db-3
  meas ac f3db$gain when closed_db=edge_db

  * each side alone
  alter vinn acmag=0
  alter vinp acmag=1
  ac lin 1 1k 1k
  let gain_p = abs(v(outp)-v(outn))
  set gain_p = "$&gain_p"
  alter vinp acmag=0
  alter vinn acmag=1
  ac lin 1 1k 1k
  let gain_n = abs(v(outp)-v(outn))
  let sides_pct = 100*($gain_p/gain_n-1)
  echo sides{$gain}_pct = $&sides_pct

  * shorted sources, against the unit ratio (20/9 or 40/9)
  alter vinp acmag=0.5
  alter vinn acmag=-0.5
  alter rsp = 1m
  alter rsn = 1m
  ac lin 1 1k 1k
  let ratio_pct = 100*(abs(v(outp)-v(outn))/($gain*10/9)-1)
  echo err{$gain}_pct = $&ratio_pct
  alter rsp = 1k
  alter rsn = 1k
end
.endc
.end

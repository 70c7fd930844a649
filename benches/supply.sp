Lomda supply: mean supply current, normal mode and test mode, clock running
.include ip_bench.inc

* inputs at the common mode, TEST at 7 us
vin in_s 0 0.2
rsp in_s inp 1k
rsn in_s inn 1k
vtest test_s 0 pwl(0 0 7u 0 7.001u {vdd})
vgain gain_s 0 {gain*vdd}

* The window's hold latches have no reset, and a DC start leaves them at their balance point,
* where each draws a crowbar current (0.16 mA at ff, 1.32 V, -40 C) that a part does not, since
* its latches settle from noise as the supply comes up. They start in the state that a decision
* inside the window leaves.
.ic v(xdut.xanalog.xwindow.xhi.q)=0 v(xdut.xanalog.xwindow.xhi.qb)={vdd}
.ic v(xdut.xanalog.xwindow.xlo.q)=0 v(xdut.xanalog.xwindow.xlo.qb)={vdd}

.save v(done) v(pass) i(vdd) v(xdut.test_en)
.control
tran 1n 9.5u
meas tran idd_normal avg i(vdd) from=2u to=7u
meas tran idd_test avg i(vdd) from=7.2u to=9.2u
meas tran done_level find v(done) at=9.4u
let idd_normal_ma = -1000*idd_normal
let idd_test_ma = -1000*idd_test
print idd_normal_ma idd_test_ma
let idd_ma = idd_normal_ma
print idd_ma
let idd_ma = idd_test_ma
print idd_ma
print done_level
.endc
.end

Lomda system: 250 kHz tone through the whole IP, then the offset screen
.include ip_bench.inc

* 1 Vpp differential output at either gain, from 1 kohm sources, TEST at 12.2 us
vinp inp_s 0 sin(0.2 {0.125/(1+gain)} 250k)
vinn inn_s 0 sin(0.2 {-0.125/(1+gain)} 250k)
rsp inp_s inp 1k
rsn inn_s inn 1k
vtest test_s 0 pwl(0 0 12.2u 0 12.201u {vdd})
vgain gain_s 0 {gain*vdd}

.save v(outp) v(outn) v(inp_s) v(inn_s) v(pass) v(done)
.control
tran 1n 15u 0 5n
set wr_singlescale
set wr_vecnames
wrdata system.txt v(outp) v(outn) v(inp_s) v(inn_s) v(pass) v(done)
.endc
.end

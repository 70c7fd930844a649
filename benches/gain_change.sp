Lomda gain change: GAIN raised and lowered while running, with a DC input, whole IP
.include ip_bench.inc

* 0.125 V differential DC input from 1 kohm sources, 0.5 V at the output at a gain of 4
vinp inp_s 0 0.2625
vinn inn_s 0 0.1375
rsp inp_s inp 1k
rsn inn_s inn 1k
vtest test_s 0 0

* GAIN up at 3 us and down at 6 us, 1 ns edges
vgain gain_s 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0)

.save v(outp) v(outn)
.control
tran 1n 9u 0 2n
set wr_singlescale
set wr_vecnames
wrdata gain_change.txt v(outp) v(outn)
.endc
.end

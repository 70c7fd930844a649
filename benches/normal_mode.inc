* Lomda bench supply and references, normal mode with the window off

* supply and references
vdd vdd 0 {vdd}
rvcmo vcmo_s vcmo 100
vcmo vcmo_s 0 {vdd/2}
rvcmi vcmi_s vcmi 100
vcmi vcmi_s 0 0.2
iref vdd iref 10u

* test mode and window off, comparator clock held low
rten ten_s ten 100
vten ten_s 0 0
rtenb tenb_s tenb 100
vtenb tenb_s 0 {vdd}
rclk clk_s cmp_clk 100
vclk clk_s 0 0

* gain setting, 0 for a gain of 2 and 1 for a gain of 4
* A row that asks for a gain has signoff write its own value over this default.
.param gain=0
rgen gen_s gen 100
vgen gen_s 0 {gain*vdd}
rgenb genb_s genb 100
vgenb genb_s 0 {(1-gain)*vdd}

Lomda startup: 1 us and 10 us supply ramps, and a start with both outputs at VDD
.include ../spice/lomda_analog.spice
.include ../spice/lomda_ota.spice
.include ../spice/lomda_feedback.spice
.include ../spice/lomda_window.spice

* Three copies run side by side in one transient, each with its own supply.
* Copy 3 starts at full supply with both outputs held at VDD by the initial condition.
* Copy 0 sits at full supply too. Its operating point is the DC start that the
* others are judged against.
vdd1 vdd1 0 pwl(0 0 1u {vdd})
vdd2 vdd2 0 pwl(0 0 10u {vdd})
vdd3 vdd3 0 {vdd}
vdd0 vdd0 0 {vdd}
vcmi vcmi_s 0 0.2
rvcmi vcmi_s vcmi 100
vin in_s 0 0.2

* copy 1
rcmo1a vdd1 vcmo1 20k
rcmo1b vcmo1 0 20k
iref1 vdd1 iref1 10u
xten1 ten1 0 vdd1 0 sg13g2_buf_2
xtenb1 tenb1 0 vdd1 0 sg13g2_inv_2
xgen1 gen1 0 vdd1 0 sg13g2_buf_2
xgenb1 genb1 0 vdd1 0 sg13g2_inv_2
xclk1 clk1 0 vdd1 0 sg13g2_buf_2
rsp1 in_s inp1 1k
rsn1 in_s inn1 1k
x1 vdd1 0 inp1 inn1 outp1 outn1 vcmo1 vcmi iref1 ten1 tenb1 gen1 genb1 clk1 hi1 lo1 lomda_analog
cloadp1 outp1 0 2p
cloadn1 outn1 0 2p

* copy 2
rcmo2a vdd2 vcmo2 20k
rcmo2b vcmo2 0 20k
iref2 vdd2 iref2 10u
xten2 ten2 0 vdd2 0 sg13g2_buf_2
xtenb2 tenb2 0 vdd2 0 sg13g2_inv_2
xgen2 gen2 0 vdd2 0 sg13g2_buf_2
xgenb2 genb2 0 vdd2 0 sg13g2_inv_2
xclk2 clk2 0 vdd2 0 sg13g2_buf_2
rsp2 in_s inp2 1k
rsn2 in_s inn2 1k
x2 vdd2 0 inp2 inn2 outp2 outn2 vcmo2 vcmi iref2 ten2 tenb2 gen2 genb2 clk2 hi2 lo2 lomda_analog
cloadp2 outp2 0 2p
cloadn2 outn2 0 2p

* copy 3
rcmo3a vdd3 vcmo3 20k
rcmo3b vcmo3 0 20k
iref3 vdd3 iref3 10u
xten3 ten3 0 vdd3 0 sg13g2_buf_2
xtenb3 tenb3 0 vdd3 0 sg13g2_inv_2
xgen3 gen3 0 vdd3 0 sg13g2_buf_2
xgenb3 genb3 0 vdd3 0 sg13g2_inv_2
xclk3 clk3 0 vdd3 0 sg13g2_buf_2
rsp3 in_s inp3 1k
rsn3 in_s inn3 1k
x3 vdd3 0 inp3 inn3 outp3 outn3 vcmo3 vcmi iref3 ten3 tenb3 gen3 genb3 clk3 hi3 lo3 lomda_analog
cloadp3 outp3 0 2p
cloadn3 outn3 0 2p
* copy 0
rcmo0a vdd0 vcmo0 20k
rcmo0b vcmo0 0 20k
iref0 vdd0 iref0 10u
xten0 ten0 0 vdd0 0 sg13g2_buf_2
xtenb0 tenb0 0 vdd0 0 sg13g2_inv_2
xgen0 gen0 0 vdd0 0 sg13g2_buf_2
xgenb0 genb0 0 vdd0 0 sg13g2_inv_2
xclk0 clk0 0 vdd0 0 sg13g2_buf_2
rsp0 in_s inp0 1k
rsn0 in_s inn0 1k
x0 vdd0 0 inp0 inn0 outp0 outn0 vcmo0 vcmi iref0 ten0 tenb0 gen0 genb0 clk0 hi0 lo0 lomda_analog
cloadp0 outp0 0 2p
cloadn0 outn0 0 2p

.ic v(outp3)={vdd} v(outn3)={vdd} v(vcmo3)={vdd/2} v(tenb3)={vdd} v(genb3)={vdd}

.save v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3) v(outp0) v(outn0) v(vcmo0)
.control
op
set wr_singlescale
set wr_vecnames
wrdata startup_op.txt v(vcmo0) v(outp0) v(outn0)
tran 2n 20u 0 10n uic
wrdata startup.txt v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3)
.endc
.end

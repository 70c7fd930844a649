* lomda_ip: the whole IP, analog core with its sequencer
.subckt lomda_ip VDD VSS INP INN OUTP OUTN VCMO VCMI IREF CLK RST_N TEST GAIN PASS DONE
+ vlogic=1.2
xanalog VDD VSS INP INN OUTP OUTN VCMO VCMI IREF TEST_EN TEST_ENB GAIN_EN GAIN_ENB CMP_CLK HI LO lomda_analog
xsequencer VDD VSS CLK RST_N TEST GAIN HI LO TEST_EN TEST_ENB GAIN_EN GAIN_ENB CMP_CLK PASS DONE lomda_sequencer_io vlogic={vlogic}
.ends lomda_ip

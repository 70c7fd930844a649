* Stand-in for lomda_analog in the offset deck: each output sits at VCMO plus a common-mode
* shift and half of a differential offset, both in volts (parameters shift and split)
.subckt lomda_analog VDD VSS INP INN OUTP OUTN VCMO VCMI IREF TEST_EN TEST_ENB GAIN_EN GAIN_ENB CMP_CLK HI LO
voutp OUTP VCMO dc {shift+split/2}
voutn OUTN VCMO dc {shift-split/2}
.ends lomda_analog

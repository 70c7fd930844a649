* lomda_analog: op-amp, feedback network and offset window
.subckt lomda_analog VDD VSS INP INN OUTP OUTN VCMO VCMI IREF TEST_EN TEST_ENB GAIN_EN GAIN_ENB CMP_CLK HI LO
xota VDD VSS SUMP SUMN OUTP OUTN OUTP OUTN VCMO IREF TAIL_HI TAIL_LO TH_HI TH_LO lomda_ota
xfeedback VSS INP INN SUMP SUMN OUTP OUTN VCMI TEST_EN TEST_ENB GAIN_EN GAIN_ENB lomda_feedback
xwindow VDD VSS OUTP OUTN CMP_CLK TEST_EN TEST_ENB TAIL_HI TAIL_LO TH_HI TH_LO HI LO lomda_window

* outputs run to the window and the pads
xwire_outp OUTP VSS cparasitic C=30f
xwire_outn OUTN VSS cparasitic C=30f
.ends lomda_analog

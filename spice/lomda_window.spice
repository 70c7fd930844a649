* lomda_window: offset screen window of two comparators

* HI trips when OUTP - OUTN passes the threshold, LO when OUTN - OUTP does.
* Each comparator draws its threshold current from the output on its INP
* side, so OUTP and OUTN are loaded alike. Outside test mode both comparators
* are cut from their threshold and matching resistors and draw no current.
.subckt lomda_window VDD VSS OUTP OUTN CMP_CLK TEST_EN TEST_ENB TAIL_HI TAIL_LO TH_HI TH_LO HI LO
Xhi VDD VSS OUTP OUTN TAIL_HI TH_HI CMP_CLK TEST_EN TEST_ENB HI lomda_comparator
Xlo VDD VSS OUTN OUTP TAIL_LO TH_LO CMP_CLK TEST_EN TEST_ENB LO lomda_comparator
.ends lomda_window

* a level above the core, and one that holds the window alone
.subckt top vdd vss inp inn outp outn
xamp vdd vss inp inn outp outn
+ core
.ends top
.subckt watch vdd vss outp outn hi
xw vdd vss outp outn hi window
.ends watch

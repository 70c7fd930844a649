Results table test: a deck that includes the core's level but instantiates the window alone
.include levels.spice
xwatch vdd 0 outp outn hi watch
.end

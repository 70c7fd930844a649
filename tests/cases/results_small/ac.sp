Results table test: the core reached through a level above it
.include levels.spice
xtop vdd 0 inp inn outp outn top vgain=2
.end

// Lomda offset window, two comparators as smooth functions of the differential output

`include "constants.vams"
`include "disciplines.vams"

module lomda_window(VDD, VSS, OUTP, OUTN, HI, LO);
    inout VDD, VSS, OUTP, OUTN, HI, LO;
    electrical VDD, VSS, OUTP, OUTN, HI, LO;

    parameter real threshold = 13.5e-3 from (0:inf);
    // half the input step that moves a decision from 12 % to 88 % of the supply
    parameter real width = 0.5e-3 from (0:inf);
    parameter real rout = 1e3 from (0:inf);

    real level_hi, level_lo;

    analog begin
        level_hi = 0.5 * V(VDD, VSS) * (1 + tanh((V(OUTP, OUTN) - threshold) / width));
        level_lo = 0.5 * V(VDD, VSS) * (1 + tanh((V(OUTN, OUTP) - threshold) / width));
        I(HI, VSS) <+ (V(HI, VSS) - level_hi) / rout;
        I(LO, VSS) <+ (V(LO, VSS) - level_lo) / rout;
    end
endmodule

// Lomda op-amp, the fully differential two-stage Miller amplifier as its equations

`include "constants.vams"
`include "disciplines.vams"

module lomda_ota(VDD, VSS, INP, INN, OUTP, OUTN, VCMO);
    inout VDD, VSS, INP, INN, OUTP, OUTN, VCMO;
    electrical VDD, VSS, INP, INN, OUTP, OUTN, VCMO;
    electrical dominant, second, rate, common, branch_p, branch_rate_p, branch_n, branch_rate_n;

    // differential gain under the full load
    parameter real gain = 2000 from (1:inf);
    parameter real pole1_hz = 40e3 from (0:inf);
    parameter real pole2_hz = 150e6 from (0:inf);
    parameter real pole2_q = 0.7 from (0:inf);
    // Each zero is a signed time constant, a factor (1 - s * zero) of the numerator: positive
    // puts it in the right half-plane, negative in the left, zero removes it.
    parameter real zero1_s = 0;
    parameter real zero2_s = 0;
    parameter real slew_rate = 100e6 from (0:inf);
    parameter real offset = 0;

    // ports
    parameter real cin = 1e-12 from [0:inf);
    parameter real gin = 0 from [0:inf);
    // A second branch at each input carries the conductance that rises forty times from 20 to
    // 300 MHz. It is a capacitance through a pole pair and a signed zero, and zero capacitance
    // removes it.
    parameter real cin_branch = 0 from [0:inf);
    parameter real branch_pole_hz = 100e6 from (0:inf);
    parameter real branch_q = 0.7 from (0:inf);
    parameter real branch_zero_s = 0;
    parameter real rout = 400 from (0:inf);
    parameter real swing_high = 0.1 from [0:inf);
    parameter real swing_low = 0.1 from [0:inf);

    // output common mode
    parameter real cm_gain = 100 from (0:inf);
    parameter real cm_pole_hz = 1e6 from (0:inf);

    // Internal nodes carry volts. Their equations are currents into a fixed capacitance, which
    // cancels exactly.
    localparam real unit = 1e-12;

    real w1, w2, wcm, wb, branch_drive, drive, range, excess, clamp, first, second_rate, vdiff;
    real high, low, middle, half, target_p, target_n, output_cm;

    analog begin
        w1 = `M_TWO_PI * pole1_hz;
        w2 = `M_TWO_PI * pole2_hz;
        wcm = `M_TWO_PI * cm_pole_hz;
        wb = `M_TWO_PI * branch_pole_hz;
        high = V(VDD, VSS) - swing_high;
        low = swing_low;
        middle = (high + low) / 2;
        half = max((high - low) / 2, 1e-3);

        // first stage and dominant pole, the current limited smoothly
        drive = slew_rate * tanh(gain * w1 * (V(INP, INN) + offset) / slew_rate);

        // The dominant node is held within twice the differential output range, because a node
        // that winds up far beyond it takes microseconds to come back after an overload.
        range = 4 * half;
        first = V(dominant, VSS);
        excess = 0.5 * (first - range + sqrt((first - range) * (first - range) + 1e-10))
               - 0.5 * (-first - range + sqrt((first + range) * (first + range) + 1e-10));
        clamp = slew_rate / (0.01 * range) * excess;
        I(dominant, VSS) <+ unit * (ddt(first) + w1 * first - drive + clamp);

        // second pole pair, the rate node holding the derivative over w2
        I(second, VSS) <+ unit * (ddt(V(second, VSS)) - w2 * V(rate, VSS));
        I(rate, VSS) <+ unit * (ddt(V(rate, VSS)) - w2 * (first - V(second, VSS))
                                + w2 / pole2_q * V(rate, VSS));

        // both zeros, from the states and the second derivative
        second_rate = w2 * (first - V(second, VSS) - V(rate, VSS) / pole2_q);
        vdiff = V(second, VSS) - (zero1_s + zero2_s) * w2 * V(rate, VSS)
              + zero1_s * zero2_s * w2 * second_rate;

        // output common mode follows VCMO
        output_cm = (V(OUTP, VSS) + V(OUTN, VSS)) / 2;
        I(common, VSS) <+ unit * (ddt(V(common, VSS))
                                  + wcm * (V(common, VSS) - cm_gain * (V(VCMO, VSS) - output_cm)));

        // Outputs, each limited smoothly to its swing, behind rout. The limit x / (1 + x^6)^(1/6)
        // stays within 1 % of a straight line up to 0.6 of the half swing, where a tanh would
        // already compress the signal by 11 %.
        target_p = (V(VCMO, VSS) + V(common, VSS) + vdiff / 2 - middle) / half;
        target_n = (V(VCMO, VSS) + V(common, VSS) - vdiff / 2 - middle) / half;
        target_p = middle + half * target_p / pow(1 + target_p * target_p * target_p * target_p * target_p * target_p, 1.0 / 6);
        target_n = middle + half * target_n / pow(1 + target_n * target_n * target_n * target_n * target_n * target_n, 1.0 / 6);
        I(OUTP, VSS) <+ (V(OUTP, VSS) - target_p) / rout;
        I(OUTN, VSS) <+ (V(OUTN, VSS) - target_n) / rout;

        // Input admittance. Its conductance sits between the inputs, so it loads each side by gin
        // for a differential signal and draws no current at the operating point.
        I(INP, VSS) <+ cin * ddt(V(INP, VSS));
        I(INN, VSS) <+ cin * ddt(V(INN, VSS));
        I(INP, INN) <+ gin / 2 * V(INP, INN);

        // input branches, each state pair a low-pass of its input that draws nothing at DC
        branch_drive = wb * (V(INP, VSS) - V(branch_p, VSS) - V(branch_rate_p, VSS) / branch_q);
        I(branch_p, VSS) <+ unit * (ddt(V(branch_p, VSS)) - wb * V(branch_rate_p, VSS));
        I(branch_rate_p, VSS) <+ unit * (ddt(V(branch_rate_p, VSS)) - branch_drive);
        I(INP, VSS) <+ cin_branch * (wb * V(branch_rate_p, VSS) - branch_zero_s * wb * branch_drive);
        branch_drive = wb * (V(INN, VSS) - V(branch_n, VSS) - V(branch_rate_n, VSS) / branch_q);
        I(branch_n, VSS) <+ unit * (ddt(V(branch_n, VSS)) - wb * V(branch_rate_n, VSS));
        I(branch_rate_n, VSS) <+ unit * (ddt(V(branch_rate_n, VSS)) - branch_drive);
        I(INN, VSS) <+ cin_branch * (wb * V(branch_rate_n, VSS) - branch_zero_s * wb * branch_drive);
    end
endmodule

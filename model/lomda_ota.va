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

    // Second-stage gain against the output level of its own side. Toward each rail of the swing the
    // gain lost grows as a power of the output's nearness to that rail, and the loss of one side
    // alone halves the gain at half_gain_low above VSS or half_gain_high below VDD. The defaults
    // leave the gain flat but within a few mV of the rails. node_pole_hz is the pole of the
    // first-stage node alone, with the outputs held.
    parameter real half_gain_low = 0 from [0:inf);
    parameter real half_gain_high = 0 from [0:inf);
    parameter real loss_power_low = 4 from (0:inf);
    parameter real loss_power_high = 4 from (0:inf);
    parameter real node_pole_hz = 1e12 from (0:inf);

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
    parameter real cm_offset = 0;

    // Internal nodes carry volts. Their equations are currents into a fixed capacitance, which
    // cancels exactly.
    localparam real unit = 1e-12;

    // The distance to a rail is rounded off within this of it, so that the loss stays finite
    // for a dominant node driven past the rail.
    localparam real rounding = 5e-3;

    real w1, w2, wcm, wb, branch_drive, drive, range, excess, clamp, first, second_rate, vdiff;
    real high, low, middle, half, target_p, target_n, output_cm;
    real level, reach_low, reach_high, leak, node_share;

    // An exponent held under 40, since Newton's first steps after an overload can try output
    // levels far beyond any that the states reach.
    analog function real bounded_exp;
        input x;
        real x;
        begin
            bounded_exp = exp(x - 0.5 * (x - 40 + sqrt((x - 40) * (x - 40) + 0.01)));
        end
    endfunction

    // distance to a rail, kept positive, and its slope
    analog function real margin;
        input distance;
        real distance;
        begin
            margin = 0.5 * (distance + sqrt(distance * distance + rounding * rounding));
        end
    endfunction

    analog function real margin_slope;
        input distance;
        real distance;
        begin
            margin_slope = 0.5 * (1 + distance / sqrt(distance * distance + rounding * rounding));
        end
    endfunction

    // Gain lost at a distance from the rail, as a share of the gain kept, for a loss that equals
    // the gain kept at reach from the rail
    analog function real lost;
        input distance, reach, power;
        real distance, reach, power;
        begin
            lost = bounded_exp(power * ln(reach / margin(distance))) * margin_slope(distance);
        end
    endfunction

    // Its integral over the distance, 0 at reach. At a power of 1 it is a logarithm.
    analog function real lost_input;
        input distance, reach, power;
        real distance, reach, power;
        begin
            if (abs(1 - power) < 1e-6)
                lost_input = reach * ln(margin(distance) / reach);
            else
                lost_input = reach * (bounded_exp((1 - power) * ln(margin(distance) / reach)) - 1) / (1 - power);
        end
    endfunction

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

        // The dominant node stands for the output inside the Miller loop. Where the second stage
        // loses gain, the first-stage node must swing further for the same output (leak, referred to
        // the output). That swing draws current through the node's conductance and through all of
        // its capacitance, the Miller capacitor included, which adds node_share of the Miller
        // current. The two sides add, normalised to the fitted gain at the operating point.
        first = V(dominant, VSS);
        level = V(VCMO, VSS) + cm_offset + V(common, VSS);
        reach_low = max(half_gain_low - swing_low, 1e-3);
        reach_high = max(half_gain_high - swing_high, 1e-3);
        leak = (first + lost_input(level + first / 2 - low, reach_low, loss_power_low)
                - lost_input(level - first / 2 - low, reach_low, loss_power_low)
                - lost_input(high - level - first / 2, reach_high, loss_power_high)
                + lost_input(high - level + first / 2, reach_high, loss_power_high))
             / (1 + lost(level - low, reach_low, loss_power_low) + lost(high - level, reach_high, loss_power_high));
        node_share = w1 / max(`M_TWO_PI * node_pole_hz - w1, w1);

        // The dominant node is held within twice the differential output range, because a node
        // that winds up far beyond it takes microseconds to come back after an overload.
        range = 4 * half;
        excess = 0.5 * (first - range + sqrt((first - range) * (first - range) + 1e-10))
               - 0.5 * (-first - range + sqrt((first + range) * (first + range) + 1e-10));
        clamp = slew_rate / (0.01 * range) * excess;
        I(dominant, VSS) <+ unit * ((ddt(first) + node_share * ddt(leak)) / (1 + node_share)
                                    + w1 * leak - drive + clamp);

        // second pole pair, the rate node holding the derivative over w2
        I(second, VSS) <+ unit * (ddt(V(second, VSS)) - w2 * V(rate, VSS));
        I(rate, VSS) <+ unit * (ddt(V(rate, VSS)) - w2 * (first - V(second, VSS))
                                + w2 / pole2_q * V(rate, VSS));

        // both zeros, from the states and the second derivative
        second_rate = w2 * (first - V(second, VSS) - V(rate, VSS) / pole2_q);
        vdiff = V(second, VSS) - (zero1_s + zero2_s) * w2 * V(rate, VSS)
              + zero1_s * zero2_s * w2 * second_rate;

        // output common mode follows VCMO, off by the transistors' own error
        output_cm = (V(OUTP, VSS) + V(OUTN, VSS)) / 2;
        I(common, VSS) <+ unit * (ddt(V(common, VSS))
                                  + wcm * (V(common, VSS) - cm_gain * (V(VCMO, VSS) + cm_offset - output_cm)));

        // Outputs, each limited smoothly to its swing, behind rout. The limit x / (1 + x^12)^(1/12)
        // keeps its slope within 2 % up to 0.7 of the half swing, so that the second stage's gain
        // profile alone shapes the distortion there. It sits outside the Miller loop, and a softer
        // limit would add distortion that grows with frequency as no transistor's does.
        target_p = (level + vdiff / 2 - middle) / half;
        target_n = (level - vdiff / 2 - middle) / half;
        target_p = middle + half * target_p / pow(1 + pow(target_p * target_p, 6), 1.0 / 12);
        target_n = middle + half * target_n / pow(1 + pow(target_n * target_n, 6), 1.0 / 12);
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

// Behavioural model of the Lesvia channel, continuous time only
`include "constants.vams"
`include "disciplines.vams"

module lesvia_channel(in_p, in_n, vref, test_in, short, inject, settle, out);
    inout in_p, in_n, vref, test_in, short, inject, settle, out;
    electrical in_p, in_n, vref, test_in, short, inject, settle, out;
    electrical sum, slow, band;

    parameter real gain = 97.19 from (0:inf);
    parameter real test_gain = 0.971 from (0:inf);
    parameter real f_low = 3.1e-4 from (0:inf);
    parameter real f_low_settle = 1.5e4 from (0:inf);
    parameter real f_high = 4.69e3 from (0:inf);
    parameter real vn_white = 1.03e-15 from [0:inf);
    parameter real vn_flicker = 6.7e-13 from [0:inf);
    parameter real af = 0.864 from (0:2];
    parameter real vout_offset = 0.374;
    parameter real vth = 0.9;
    parameter real vwidth = 0.05 from (0:inf);

    // internal nodes carry volts through a 1 S conductance and a 1 F capacitance
    real w_short, w_inject, w_settle, v_in, f_corner;

    analog begin
        // mode weights
        w_short = 0.5 * (1.0 + tanh((V(short) - vth) / vwidth));
        w_inject = 0.5 * (1.0 + tanh((V(inject) - vth) / vwidth));
        w_settle = 0.5 * (1.0 + tanh((V(settle) - vth) / vwidth));

        // input summing point
        v_in = (1.0 - w_short) * (1.0 - w_inject) * V(in_p, in_n)
             - w_inject * test_gain / gain * V(test_in, vref);
        I(sum) <+ V(sum) - v_in;
        I(sum) <+ white_noise(vn_white, "white");
        I(sum) <+ flicker_noise(vn_flicker, af, "flicker");

        // lower corner, moved by settle as the stacks' conductance is
        f_corner = f_low + w_settle * (f_low_settle - f_low);
        I(slow) <+ ddt(V(slow)) + `M_TWO_PI * f_corner * (V(slow) - V(sum));

        // gain and upper corner
        I(band) <+ ddt(V(band)) + `M_TWO_PI * f_high * (V(band) - gain * (V(sum) - V(slow)));

        V(out) <+ V(vref) + vout_offset + V(band);
    end
endmodule

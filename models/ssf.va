// Behavioural model of eis_ssf, the super source follower, at tt (1.8 V, 27 C)
//
// The window figures are the tt rows of `signoff run -j 2 signoff/ssf.toml` at commit 0e0d2ab
// (spec/values.csv, extracted netlist with wire resistance, 2 pF load), each at both window
// ends and at 0.8 and 1.2 of the 5 uA reference, with Cc split into Cc and Cc_vdd. The clip
// levels were fitted to dc sweeps of the extracted netlist at tt at commit 7d8a469, and the
// ibias pin to the sweep of the 4/2 um diode at commit 104961f; tests/test_model.py holds
// them with the deck tests/cases/ssf_dc.sp. The
// input capacitance is the mean of its four tt figures of cin, and the level with no reference
// comes from tests/cases/ssf_zero_reference.sp on the extracted netlist.

`include "constants.vams"
`include "disciplines.vams"

module eis_ssf_va(vdd, vss, in, out, ibias);
    inout vdd, vss, in, out, ibias;
    electrical vdd, vss, in, out, ibias;
    electrical pole;

    // window and reference of the benches
    parameter real vdd_nominal = 1.8 from (0:inf);
    parameter real near = 0.4 from (0:inf);
    parameter real far = 0.7 from (near:inf);
    parameter real iref = 5e-6 from (0:inf);
    parameter real scale_low = 0.8 from (0:inf);
    parameter real scale_high = 1.2 from (scale_low:inf);

    // input level holding out at each window end
    parameter real vin_near_low = 0.935936;
    parameter real vin_near_high = 0.911564;
    parameter real vin_far_low = 0.632157;
    parameter real vin_far_high = 0.608016;

    // -3 dB bandwidth
    parameter real bw_near_low = 40.7159e6 from (0:inf);
    parameter real bw_near_high = 64.8905e6 from (0:inf);
    parameter real bw_far_low = 41.4662e6 from (0:inf);
    parameter real bw_far_high = 67.1186e6 from (0:inf);

    // output resistance at 100 kHz
    parameter real rout_near_low = 48.525 from (0:inf);
    parameter real rout_near_high = 38.5254 from (0:inf);
    parameter real rout_far_low = 50.3631 from (0:inf);
    parameter real rout_far_high = 38.9865 from (0:inf);

    // current from vdd, reference included
    parameter real idd_near_low = 54.06e-6 from (0:inf);
    parameter real idd_near_high = 80.5628e-6 from (0:inf);
    parameter real idd_far_low = 53.2584e-6 from (0:inf);
    parameter real idd_far_high = 79.5216e-6 from (0:inf);

    // ibias pin, a diode-connected NMOS
    parameter real vbias = 0.6983 from (0:inf);
    parameter real vbias_threshold = 0.556 from [0:vbias);
    parameter real vbias_slope = 0.056 from (0:inf);

    // clip levels
    parameter real clip_low = 0.592 from (0:inf);
    parameter real clip_low_knee = 0.05 from (0:inf);
    parameter real clip_high = 0.057 from (0:inf);
    parameter real clip_high_knee = 0.022 from (0:inf);

    // output current split between the rails
    parameter real isplit = 1e-6 from (0:inf);

    // without a reference
    parameter real on_scale = 0.01 from (0:inf);
    parameter real scale_floor = 0.05 from (0:inf);
    parameter real off_drop = 0.419 from (0:inf);
    parameter real off_resistance = 1e9 from (0:inf);
    parameter real gleak = 1e-12 from [0:inf);

    // input
    parameter real cin = 18.31e-15 from [0:inf);

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real power_law;
        input low, high, scale, scale_low, scale_high;
        real low, high, scale, scale_low, scale_high;
        begin
            power_law = low * pow(scale / scale_low, ln(high / low) / ln(scale_high / scale_low));
        end
    endfunction

    real ibias_current, scale, on, held, along, vin_near, vin_far, gain, linear, d, t;
    real bw, rout, idd, lower, upper, follow, target, conductance, iout, share;

    analog begin
        // reference current and its scale
        // The pin's current is taken as zero at 0 V, so an open ibias settles there with no reference.
        ibias_current = iref * (pow(softplus((V(ibias, vss) - vbias_threshold) / vbias_slope), 2)
                                - pow(softplus(-vbias_threshold / vbias_slope), 2))
                        / pow(softplus((vbias - vbias_threshold) / vbias_slope), 2);
        scale = ibias_current / iref;
        along = (scale - scale_low) / (scale_high - scale_low);

        // The follower turns off smoothly as the reference goes to zero. Bandwidth and output
        // resistance are taken at a softly floored scale, which equals the scale above 0.1 of
        // the reference, so the pole never reaches zero frequency.
        on = 1 - exp(-pow(scale / on_scale, 2));
        held = scale_floor + 0.01 * softplus((scale - scale_floor) / 0.01);

        // unclipped transfer through both input levels
        vin_near = vin_near_low + along * (vin_near_high - vin_near_low);
        vin_far = vin_far_low + along * (vin_far_high - vin_far_low);
        gain = (far - near) / (vin_near - vin_far);
        linear = vdd_nominal - far + gain * (V(in, vss) - vin_far);

        // figures held at the window end beyond it
        d = min(max(V(vdd, vss) - linear, near), far);
        t = (d - near) / (far - near);
        bw = (1 - t) * power_law(bw_near_low, bw_near_high, held, scale_low, scale_high)
             + t * power_law(bw_far_low, bw_far_high, held, scale_low, scale_high);
        rout = (1 - t) * power_law(rout_near_low, rout_near_high, held, scale_low, scale_high)
               + t * power_law(rout_far_low, rout_far_high, held, scale_low, scale_high);
        idd = on * ((1 - t) * (idd_near_low + along * (idd_near_high - idd_near_low))
                    + t * (idd_far_low + along * (idd_far_high - idd_far_low)))
              + (1 - on) * ibias_current;

        // soft clip, low then high
        lower = clip_low_knee * softplus((linear - clip_low) / clip_low_knee) + clip_low;
        upper = V(vdd, vss) - clip_high;
        follow = upper - clip_high_knee * softplus((upper - lower) / clip_high_knee);

        // With no reference the block's output rises to where M2, its gate joined to out
        // through M1, carries only leakage, about 0.42 V below vdd at tt whatever the input.
        target = on * follow + (1 - on) * (V(vdd, vss) - off_drop);
        conductance = on / rout + (1 - on) / off_resistance;

        // one pole, then the output resistance
        I(pole, vss) <+ 1e-3 * (V(pole, vss) - target);
        I(pole, vss) <+ 1e-3 * ddt(V(pole, vss)) / (`M_TWO_PI * bw);
        iout = (V(pole, vss) - V(out, vss)) * conductance;

        // Sourced current comes from vdd and sunk current goes to vss, so idd follows a load.
        share = 0.5 * (1 + tanh(iout / isplit));
        I(vdd, out) <+ share * iout;
        I(vss, out) <+ (1 - share) * iout;

        // bias, supply and input
        I(ibias, vss) <+ ibias_current + gleak * V(ibias, vss);
        I(vdd, vss) <+ idd - ibias_current;
        I(in, vss) <+ cin * ddt(V(in, vss));
    end
endmodule

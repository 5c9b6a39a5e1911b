// PICOZ behavioural model: output and supply current against temperature,
// supply, trim code, slope word and output voltage, with the macro's ports.
// Parameters come from the model bench (python3 -m picoz.model), which fits
// them to block runs at one corner.
//
//   Iout = current_nominal * G(x) * P(dT, x) * S(vdd) * W(code) * L(vout) * H(vdd - vout) * F(vdd)
//   P    = 1 + (tc1 + D1(x)) dT + (tc2 + D2(x)) dT^2 + (tc3 + D3(x)) dT^3,   dT = T - 27 C
//   x    = (sum over slope bits of son_k slope_weight_k - slope_weight1 - slope_weight4) / 68
//   G    = 1 + gain_x1 x + gain_x2 x^2 + gain_x3 x^3
//   Dk   = tck_x1 x + tck_x2 x^2 + tck_x3 x^3
//   S    = 1 + supply_slope (vdd - 3.3 V)
//   W    = weight_base + sum over bits of on_k weight_k
//   on_k = (1 - tanh((V(trim_n_k) - vdd + pin_offset) / pin_width)) / 2, son_k the same of V(slope_n_k)
//   L    = 1 - output_slope (vout - 1.6 V)
//   H    = tanh((vdd - vout) / headroom), 0 at vout above vdd
//   F    = fade(vdd, start_knee, start_width)
//   Idd  = Iout + bias_current Gb(x) (1 + (bias_tc + Db(x)) dT + bias_tc2 dT^2)
//                 * (1 + (bias_supply_slope + bias_supply_tc dT) (vdd - 3.3 V)) * fade(vdd, bias_knee, bias_width)
//   Gb   = 1 + bias_x1 x + bias_x2 x^2 + bias_x3 x^3
//   Db   = bias_tc_x1 x + bias_tc_x2 x^2 + bias_tc_x3 x^3
//   Ir   = diode_current(T) (exp(V(iout, vdd) / (diode_emission Vt)) - 1), from iout into vdd
//   fade(v, knee, width) = (s(v) - s(0)) / (1 - s(0)) above 0 V, else 0, s(v) = (1 + tanh((v - knee) / width)) / 2
//
// Weights are relative to the output at the nominal code 12, so W(12) is 1 for
// a fitted part. Each slope pin slope_n_k at vss switches slope_weight_k units
// into the ZTC leg; x is the leg's units against those of the nominal word 18
// (bits 1 and 4), over the core's 68, so G is 1 and the Dk are 0 there, and
// current_nominal and tc1 to tc3 are the nominal word's. The slope bits use the
// trim bits' pin threshold. The supply and output terms, and the bias current's
// tc2 and supply terms, are fitted at the nominal word only; Gb and Db follow
// the ZTC leg's units. pin_offset, pin_width and headroom are set, not fitted;
// with pins at the rails and the output in range, on_k, son_k, H and F differ
// from 0 or 1 by under 1e-5, and the bias fade from 1 by under 1e-4. The fades
// give the supply sweep below 2.97 V its shape only. Ir is the drain junction
// of the output stack, which conducts while the load node is above a low or
// absent supply; with the supply between 0.2 and 1 V the stack's channels also
// conduct in reverse (up to about 9 uA from a load node near 1 V), which the
// model leaves out. The model is continuous-time only, has no start-up, loop or
// noise, and holds over the specification's ranges: 2.97 to 3.63 V, -40 to
// 100 C, output at 1.0 to 2.2 V.

`include "disciplines.vams"
`include "constants.vams"

module picoz_model(iout, trim_n4, trim_n3, trim_n2, trim_n1, trim_n0,
                   slope_n5, slope_n4, slope_n3, slope_n2, slope_n1, slope_n0, vdd, vss);
    inout iout, trim_n4, trim_n3, trim_n2, trim_n1, trim_n0,
          slope_n5, slope_n4, slope_n3, slope_n2, slope_n1, slope_n0, vdd, vss;
    electrical iout, trim_n4, trim_n3, trim_n2, trim_n1, trim_n0,
               slope_n5, slope_n4, slope_n3, slope_n2, slope_n1, slope_n0, vdd, vss;

    // output at code 12, slope word 18, 27 C, 3.3 V, 1.6 V
    parameter real current_nominal = 2.0e-6 from (0:inf);
    // temperature polynomial about 27 C at slope word 18, per C, C^2, C^3
    parameter real tc1 = 0.0;
    parameter real tc2 = 0.0;
    parameter real tc3 = 0.0;
    // relative slopes, per volt
    parameter real supply_slope = 0.0;
    parameter real output_slope = 0.0;
    // leg weights, relative to the output at code 12
    parameter real weight_base = 56.0 / 68.0 from [0:inf);
    parameter real weight_bit0 = 1.0 / 68.0 from [0:inf);
    parameter real weight_bit1 = 2.0 / 68.0 from [0:inf);
    parameter real weight_bit2 = 4.0 / 68.0 from [0:inf);
    parameter real weight_bit3 = 8.0 / 68.0 from [0:inf);
    parameter real weight_bit4 = 16.0 / 68.0 from [0:inf);
    // slope bits' units in the ZTC leg, bit 0 first
    parameter real slope_weight0 = 1.0 from [0:inf);
    parameter real slope_weight1 = 2.0 from [0:inf);
    parameter real slope_weight2 = 4.0 from [0:inf);
    parameter real slope_weight3 = 8.0 from [0:inf);
    parameter real slope_weight4 = 16.0 from [0:inf);
    parameter real slope_weight5 = 32.0 from [0:inf);
    // polynomials in x, without constant terms: the output at 27 C and each temperature coefficient
    parameter real gain_x1 = 0.0;
    parameter real gain_x2 = 0.0;
    parameter real gain_x3 = 0.0;
    parameter real tc1_x1 = 0.0;
    parameter real tc1_x2 = 0.0;
    parameter real tc1_x3 = 0.0;
    parameter real tc2_x1 = 0.0;
    parameter real tc2_x2 = 0.0;
    parameter real tc2_x3 = 0.0;
    parameter real tc3_x1 = 0.0;
    parameter real tc3_x2 = 0.0;
    parameter real tc3_x3 = 0.0;
    // polynomials in x of the bias current at 27 C and of its tc
    parameter real bias_x1 = 0.0;
    parameter real bias_x2 = 0.0;
    parameter real bias_x3 = 0.0;
    parameter real bias_tc_x1 = 0.0;
    parameter real bias_tc_x2 = 0.0;
    parameter real bias_tc_x3 = 0.0;
    // supply current besides the output, at 27 C and 3.3 V, with its slopes per C, C^2 and volt
    parameter real bias_current = 0.0 from [0:inf);
    parameter real bias_tc = 0.0;
    parameter real bias_tc2 = 0.0;
    parameter real bias_supply_slope = 0.0;
    parameter real bias_supply_tc = 0.0;
    // fades below 2.97 V: supply at half current and the tanh width
    parameter real start_knee = 1.2 from (0:inf);
    parameter real start_width = 0.1 from (0:inf);
    parameter real bias_knee = 1.0 from (0:inf);
    parameter real bias_width = 0.4 from (0:inf);
    // output drain diode to vdd at 27 C, scaled with temperature as a silicon junction
    parameter real diode_current = 1e-15 from [0:inf);
    parameter real diode_emission = 1.0 from (0:inf);
    // Pin threshold below vdd and its width: a sweep of trim_n4 from 0 to 3.3 V at
    // tt, 27 C, 3.3 V, code 12 otherwise (0.2 um by 10 um switch units, picoz_core,
    // picoz_ota, picoz_array and picoz_startup extracted) switched the bit 4 leg half
    // on at 2.39 V, with a least-squares tanh width of 0.156 V.
    parameter real pin_offset = 0.905 from (0:inf);
    parameter real pin_width = 0.156 from (0:inf);
    // output headroom scale
    parameter real headroom = 0.1 from (0:inf);

    real delta, supply_volts, core, supply, weight, load, margin, room, threshold;
    real x, gain, c1, c2, c3;
    real bias, vt, ratio, saturation, junction;

    // A pin below the threshold turns its leg on. The switch's source sits a
    // gate drive below vdd, so the threshold follows vdd, not half of it.
    analog function real leg_on;
        input pin, threshold, width;
        real pin, threshold, width;
        leg_on = 0.5 * (1.0 - tanh((pin - threshold) / width));
    endfunction

    // Smooth rise from exactly 0 at 0 V to 1, half way at the knee.
    analog function real fade;
        input volts, knee, width;
        real volts, knee, width, bottom;
        begin
            bottom = 0.5 * (1.0 + tanh(-knee / width));
            if (volts > 0.0)
                fade = (0.5 * (1.0 + tanh((volts - knee) / width)) - bottom) / (1.0 - bottom);
            else
                fade = 0.0;
        end
    endfunction

    analog begin
        delta = $temperature - `P_CELSIUS0 - 27.0;
        supply_volts = V(vdd, vss);
        threshold = supply_volts - pin_offset;
        // ZTC leg's units against the nominal word 18 (bits 1 and 4), over the core's 68
        x = (slope_weight5 * leg_on(V(slope_n5, vss), threshold, pin_width)
            + slope_weight4 * leg_on(V(slope_n4, vss), threshold, pin_width)
            + slope_weight3 * leg_on(V(slope_n3, vss), threshold, pin_width)
            + slope_weight2 * leg_on(V(slope_n2, vss), threshold, pin_width)
            + slope_weight1 * leg_on(V(slope_n1, vss), threshold, pin_width)
            + slope_weight0 * leg_on(V(slope_n0, vss), threshold, pin_width)
            - slope_weight1 - slope_weight4) / 68.0;
        gain = 1.0 + x * (gain_x1 + x * (gain_x2 + x * gain_x3));
        c1 = tc1 + x * (tc1_x1 + x * (tc1_x2 + x * tc1_x3));
        c2 = tc2 + x * (tc2_x1 + x * (tc2_x2 + x * tc2_x3));
        c3 = tc3 + x * (tc3_x1 + x * (tc3_x2 + x * tc3_x3));
        core = current_nominal * gain * (1.0 + c1 * delta + c2 * delta * delta + c3 * delta * delta * delta);
        supply = 1.0 + supply_slope * (supply_volts - 3.3);
        weight = weight_base
            + weight_bit4 * leg_on(V(trim_n4, vss), threshold, pin_width)
            + weight_bit3 * leg_on(V(trim_n3, vss), threshold, pin_width)
            + weight_bit2 * leg_on(V(trim_n2, vss), threshold, pin_width)
            + weight_bit1 * leg_on(V(trim_n1, vss), threshold, pin_width)
            + weight_bit0 * leg_on(V(trim_n0, vss), threshold, pin_width);
        load = 1.0 - output_slope * (V(iout, vss) - 1.6);
        // The output source fades as its headroom closes, and never sinks.
        margin = V(vdd, iout);
        if (margin > 0.0)
            room = tanh(margin / headroom);
        else
            room = 0.0;
        I(vdd, iout) <+ core * supply * weight * load * room * fade(supply_volts, start_knee, start_width);
        bias = bias_current * (1.0 + x * (bias_x1 + x * (bias_x2 + x * bias_x3)))
            * (1.0 + (bias_tc + x * (bias_tc_x1 + x * (bias_tc_x2 + x * bias_tc_x3))) * delta
                + bias_tc2 * delta * delta)
            * (1.0 + (bias_supply_slope + bias_supply_tc * delta) * (supply_volts - 3.3));
        I(vdd, vss) <+ bias * fade(supply_volts, bias_knee, bias_width);
        // drain junctions of the output cascodes in the vdd well
        vt = `P_K * $temperature / `P_Q;
        ratio = $temperature / (`P_CELSIUS0 + 27.0);
        saturation = diode_current * pow(ratio, 3.0 / diode_emission)
            * exp(1.12 / (diode_emission * vt) * (ratio - 1.0));
        junction = V(iout, vdd) / (diode_emission * vt);
        I(iout, vdd) <+ saturation * (limexp(junction) - 1.0);
    end
endmodule

// PICOZ behavioural model: output current against temperature, supply, trim code
// and output voltage, with the macro's ports. Parameters come from the model
// bench (python3 -m picoz.model), which fits them to block runs at one corner.
//
//   Iout = current_nominal * P(dT) * S(vdd) * W(code) * L(vout) * H(vdd - vout)
//   P    = 1 + tc1 dT + tc2 dT^2 + tc3 dT^3,        dT = T - 27 C
//   S    = 1 + supply_slope (vdd - 3.3 V)
//   W    = weight_base + sum over bits of on_k weight_k
//   on_k = (1 - tanh((V(trim_n_k) - vdd + pin_offset) / pin_width)) / 2
//   L    = 1 - output_slope (vout - 1.6 V)
//   H    = tanh((vdd - vout) / headroom), 0 at vout above vdd
//   Idd  = Iout + bias_current (1 + bias_tc dT)
//
// Weights are relative to the output at the nominal code 12, so W(12) is 1 for
// a fitted part. pin_offset, pin_width and headroom are set, not fitted; with
// pins at the rails and the output in range, on_k and H differ from 0 or 1 by
// under 1e-5. The model is continuous-time only, has no start-up, loop or
// noise, and holds over the specification's ranges: 2.97 to 3.63 V, -40 to
// 100 C, output at 1.0 to 2.2 V.

`include "disciplines.vams"
`include "constants.vams"

module picoz_model(iout, trim_n4, trim_n3, trim_n2, trim_n1, trim_n0, vdd, vss);
    inout iout, trim_n4, trim_n3, trim_n2, trim_n1, trim_n0, vdd, vss;
    electrical iout, trim_n4, trim_n3, trim_n2, trim_n1, trim_n0, vdd, vss;

    // output at code 12, 27 C, 3.3 V, 1.6 V
    parameter real current_nominal = 2.0e-6 from (0:inf);
    // temperature polynomial about 27 C, per C, C^2, C^3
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
    // supply current besides the output, at 27 C, and its slope per C
    parameter real bias_current = 0.0 from [0:inf);
    parameter real bias_tc = 0.0;
    // Pin threshold below vdd and its width: a sweep of trim_n4 at tt, 27 C,
    // 3.3 V switched the bit 4 leg half on at 2.74 V, with a tanh width of 0.087 V.
    parameter real pin_offset = 0.56 from (0:inf);
    parameter real pin_width = 0.087 from (0:inf);
    // output headroom scale
    parameter real headroom = 0.1 from (0:inf);

    real delta, core, supply, weight, load, margin, room, threshold;

    // A pin below the threshold turns its leg on. The switch's source sits a
    // gate drive below vdd, so the threshold follows vdd, not half of it.
    analog function real leg_on;
        input pin, threshold, width;
        real pin, threshold, width;
        leg_on = 0.5 * (1.0 - tanh((pin - threshold) / width));
    endfunction

    analog begin
        delta = $temperature - `P_CELSIUS0 - 27.0;
        core = current_nominal * (1.0 + tc1 * delta + tc2 * delta * delta + tc3 * delta * delta * delta);
        supply = 1.0 + supply_slope * (V(vdd, vss) - 3.3);
        threshold = V(vdd, vss) - pin_offset;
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
        I(vdd, iout) <+ core * supply * weight * load * room;
        I(vdd, vss) <+ bias_current * (1.0 + bias_tc * delta);
    end
endmodule

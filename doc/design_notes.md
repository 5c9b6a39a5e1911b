# PICOZ design notes

## Core sizing

The core sits where the loop settles, I·R(T) = VGS(I, T). For a flat current, VGS must rise with temperature at the resistor's relative rate, so the ZTC device is biased a little above its ZTC point, at the tracking current I_trk.

The core is sized with the ACM view of the device. With I = I_S·i_f, I_S proportional to μ·W/L, and the pinch-off voltage V_P ≈ (VGS − VT)/n, strong-ish inversion gives I ≈ (μCox/2n)(W/L)(VGS − VT)². At constant current

    dVGS/dT = dVT/dT + (VGS − VT)·m / (2T),      μ ∝ T^−m

so the ZTC point is VGS − VT = 2T·|dVT/dT| / m, and every volt of overdrive above it adds m/(2T), about 2.5 mV/K with m near 1.5. The tracking point asks for dVGS/dT = α_R·VGS, where α_R is rppd's relative slope, so it lies

    ΔVGS = 2T·α_R·VGS / m ≈ 600 K · 172 ppm/K · 1.25 V / 1.5 ≈ 86 mV

above VGZ, and I_trk / I_DZ = ((Vov_Z + ΔVGS) / Vov_Z)².

The `ztc` bench measures these on the core's own device and resistor (run: `signoff sim signoff/picoz.toml ztc --corner tt`, W = 1.08 um, L = 10 um). It takes α_R from the resistor itself, as the ratio R(100 C)/R(−40 C) = 1.0244, and finds the current where VGS(100 C)/VGS(−40 C) has the same ratio.

| figure | value |
|---|---|
| VGZ | 1.143 V |
| I_DZ | 1.423 uA |
| I_trk | 2.021 uA |
| VGS at I_trk, 27 C | 1.245 V |

The measured offset of VGS above VGZ is 102 mV, against 86 mV from the estimate, and I_trk / I_DZ = 1.42 gives Vov_Z near 0.53 V, so |dVT/dT| is near 1.3 mV/K. A first sweep at W = 1 um gave I_trk = 1.865 uA, and W was scaled from it. The loop current is set by R and centred on the spread (below), so it lands 3.5 % under I_trk at tt. The box temperature coefficient there is 27.6 ppm/C (tempco at tt in `make check`), with its minimum near 30 C.

R is 2460 squares of 1 um rppd (l = 97.2 um, 25 segments), about 640 kOhm.

## Core layout

`layout/picoz_layout.py` draws picoz_core with the kit's PCells, at the sizes of `circuits/picoz_core.spice` (`make layout`). One row holds the vn capacitor, the ZTC pair and rhigh, under the rppd serpentine, and a ptap1 ring surrounds the cell. The two ZTC devices share one diffusion through their middle column and conduct in the same direction, and one poly strap joins their gates. rppd is the kit's bent PCell (25 segments of 110.3 um, 0.18 um apart) turned on its side, and it passes drc and lvs as drawn.

![picoz_core layout](picoz_core_layout.png)

The picture is exported by `make layout-png`.

| port | metal | place |
|---|---|---|
| vr | Metal2 | bottom edge, right, inside the tie ring |
| vn | Metal2 | bottom edge, between the capacitor and the ZTC pair |
| vss | Metal1 | tie ring |

From `signoff run signoff/picoz_core.toml`, and `signoff sim signoff/picoz_core.toml tempco --at vdd=3.3` at each corner:

| figure | value |
|---|---|
| size | 118.54 by 46.35 um, 5494 um2 |
| drc, lvs, pex | pass |
| core_tempco, core extracted | 66.495, 233.97 and 112.56 ppm/C at tt, ss_cold and ff_hot, missed at ss_cold |
| core_tempco, schematic | the same figures |

## Untrimmed spread (R5)

Measured with the `trim` and `function` benches and with operating points at 27 C and 3.3 V, before the final centring (typical then 1.899 uA):

| case | current against typical |
|---|---|
| ss MOS, rppd bcs | +22.9 % |
| ff MOS, rppd wcs | −18.0 % |
| ss MOS alone | +6.7 % |
| ff MOS alone | −6.9 % |
| rppd bcs alone | +15.1 % |
| rppd wcs alone | −11.9 % |

The plan assumed the loop multiplies a resistor change by 1.2. It is 1.5 here, because gm·R of the ZTC device is near 3, not 5. The two paired corners span a ratio of 1.50, which is exactly the ±20 % window, so centring alone cannot hold every corner and sample inside it. The typical current is centred at 1.951 uA, where the two corners sit at +20.0 % (ss) and −20.0 % (ff) at 27 C and 3.3 V. The rows that depend on it stay pending until the spread itself is reduced.

## Design failures

| failure | cause | fix |
|---|---|---|
| A DC operating point at 150 uA with pg near 0.2 V and vr at the rail | With pg low the uncascoded vbn leg, and so the OTA tail, grows without bound, while the first OTA load (2 um by 10 um) could carry only a few uA. The inn device then holds pg low, a real latch | The load mirror is 6 um by 2 um (W/L 3, ten units' worth), so it can carry the whole tail and pull pg up from that state |
| Phase margin 3 degrees at tt | The start-up sense device (22 um by 10 um) put 1.1 pF on vr, and the vr pole fell near 200 kHz | Sense device 4.4 um by 2 um, phase margin 46 degrees |
| Phase margin 52 degrees at ss_cold | The unity-gain frequency follows the core current and reached 460 kHz | OTA tail halved (0.15 uA), a 5.4 pF MIM from pg to vdd, the vn MOS capacitor doubled. 71, 61 and 79 degrees at tt, ss_cold and ff_hot |
| The trim bench reported 4.3 to 6.1 uA for codes 0 to 26 | Gmin and source stepping failed on the floating switch and cascode nodes of the off bit legs, and ngspice fell back to a transient operating point that was not settled, then swept on from it | `.option rshunt=1e12` (3.6 pA at 3.6 V) in `benches/operating_point.spice`, which the DC benches include, after which every operating point converges by gmin stepping |
| The start-up injector read 2.6 pA at tt | That was the shunt current of its node, while the shunt still sat in the options of every bench; the injector itself carries 3.2e-5 nA | The shunt only in the DC benches; the transient benches run without it |
| The function bench ran its transient twice, and the second measure failed | A `run` in the control section repeats the deck's `.tran` in batch mode | No `run` where the deck holds the analysis |
| Untrimmed spread ±20.0 % after centring | See the spread above | Open, in `signoff/pending` |

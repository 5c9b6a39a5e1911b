# PICOZ design notes

## Core

The core sits where the loop settles. The OTA holds the rppd voltage equal to the ZTC gate voltage vn, and the ZTC pair's source goes to vss through a small rhigh resistor, so

    I·R_rppd(T) = VGS(I, T) + I·R_rhigh(T)

For a flat current, vn must rise with temperature at rppd's relative rate, so the ZTC pair is biased a little above its ZTC point, at the tracking current I_trk.

We size the core with the ACM view of the device. With I = I_S·i_f, I_S proportional to μ·W/L, and the pinch-off voltage V_P ≈ (VGS − VT)/n, strong-ish inversion gives I ≈ (μCox/2n)(W/L)(VGS − VT)². At constant current

    dVGS/dT = dVT/dT + (VGS − VT)·m / (2T),      μ ∝ T^−m

so the ZTC point is VGS − VT = 2T·|dVT/dT| / m, and every volt of overdrive above it adds m/(2T), about 2.5 mV/K with m near 1.5. Tracking asks for dVGS/dT = α_R·VGS, where α_R is rppd's relative slope, so without rhigh it lies

    ΔVGS = 2T·α_R·VGS / m ≈ 600 K · 172 ppm/K · 1.25 V / 1.5 ≈ 86 mV

above VGZ, and I_trk / I_DZ = ((Vov_Z + ΔVGS) / Vov_Z)². rhigh (TC1 −2300 ppm/K) lowers the effective resistance R_rppd − R_rhigh and raises its slope, so the pair must sit further above its ZTC point.

The `ztc` bench measures these on the core itself, pair and rhigh together at vn, and takes α_R from the resistor as the ratio R(100 C)/R(−40 C). It also prints gm·V/I of the diode at I_trk and the exponent 1/(1 − I/(gm·V)) by which the loop turns a relative change of R into a change of current.

| figure | first cut, one 1.08 um by 10 um device, no rhigh | now, two 1.6 um by 10 um in series, 36 kOhm rhigh |
|---|---|---|
| VGZ (vn at the ZTC current) | 1.143 V | 1.244 V |
| I_DZ | 1.423 uA | 1.275 uA |
| I_trk | 2.021 uA | 2.016 uA |
| vn at I_trk, 27 C | 1.245 V | 1.426 V |
| gm·V/I at I_trk | 3.98 | 3.16 |
| exponent on R | 1.336 | 1.46 |

Runs: `signoff sim signoff/picoz.toml ztc --corner tt --schematic` at 1add497 (first cut) and at effbee6 (now). The first cut's design notes gave gm·R near 3 and a gain of 1.5 on a resistor change. The run gives gm·V/I = 4.0 and the exponent 1.33, and 1.50 was the ratio of the two paired corners, not a gain.

The two ZTC devices in series act as one 1.6 um by 20 um gate, with four times the area of a single 0.8 um by 10 um device at the same W/L, which halves its threshold mismatch. rppd is 1 um wide, 25 segments of 111.24 um (725 kOhm), and rhigh is 1 um by 25.6 um, straight (36.2 kOhm, 5 % of rppd).

## Untrimmed spread

The trim window is ±20 % of 2.00 uA, which holds currents from 1.60 to 2.40 uA, a ratio of exactly 1.5. The rows that use it are trim_untrimmed and trim_untrimmed_mismatch (27 C and 3.3 V at every corner, 50 samples each) and function_corners (each corner at its own temperature and supply, no samples). In the first cut the paired corners alone filled it. The rppd corners move the current by a ratio of 1.307 through the exponent 1.33, and the MOS corners by 1.146 (127 mV of VGS at a fixed current).

An rhigh share in the ZTC source subtracts from rppd. rhigh's corners are wider (1020 to 1700 ohm/sq against 234 to 286), so the difference R_rppd − R_rhigh spreads less at the kit's paired corners. Its steeper slope lifts the tracking point, which moves the two corners' temperature slopes apart, so the share is limited by tempco. W of the pair sets the balance between ss (rising with temperature) and ff (falling), and R sets the centre. We centre between the worst mismatch samples of ss_cold and ff_hot, with ff_hot at its own temperature still above 1.60 uA.

Each attempt, from `signoff sim signoff/picoz.toml trim function tempco --corner C` on the schematic and 50-sample trim runs where given. Attempt 4's mismatch and tempco figures are from the CI run of e1b887f, with picoz_core and picoz_array extracted:

| attempt | change | ss_cold / ff_hot at 27 C, 3.3 V | at own temperature and supply | sigma/mean, worst sample | worst tempco | outcome |
|---|---|---|---|---|---|---|
| first cut | no rhigh, one 1.08 um by 10 um device, rppd 97.2 um | 2.398 / 1.600 uA (ratio 1.499) | 2.386 / 1.582 uA | 0.44 % at tt, 48 of 150 samples outside, worst 20.92 % | 166 ppm/C, ff_hot | function_corners and trim_untrimmed_mismatch missed |
| 1 | rhigh 21.5 um (30.5 kOhm, 4 %), pair 2 × 1.56 um by 10 um, rppd 116.8 um | 2.205 / 1.499 uA (1.471) | 2.188 / 1.484 uA | not run | 177 ppm/C, ss_cold | typical 1.813 uA, not centred |
| 2 | rppd 110.3 um and rhigh 20.3 um, same share, centred | 2.383 / 1.618 uA (1.473) | 2.356 / 1.608 uA | 0.39 % and 0.46 % at ss_cold and ff_hot, worst 19.98 and 19.99 % | 234 ppm/C, ss_cold | centring lifted ss above tracking, tempco missed |
| 3 | attempt 2 with the OTA pair 40 um by 4 um (4 fingers) against its offset | unchanged | unchanged | not run | unchanged | phase margin 48.7 degrees at ss_cold, dropped |
| 4 | rhigh 25.6 um (36.2 kOhm, 5 %), pair 2 × 1.6 um by 10 um, rppd 111.24 um | 2.371 / 1.620 uA (1.463) | 2.355 / 1.602 uA | 0.38 % and 0.46 % at ss_cold and ff_hot (0.42 % at tt), worst 19.72 and 19.72 %, none of 150 outside | 186 ppm/C, ff_hot (170 at ss_cold) | kept |

Attempt 4 is the design. On the way to it, W was swept from 1.56 to 1.8 um at two shares, and each step of 0.1 um moves about 45 ppm/C from one corner's tempco to the other's. The study of the core alone with an ideal mirror predicted the same trade within a few ppm/C, but its 'share' was about 5.3 % of rppd, not the 4 % that its label gave.

A group-wise mismatch run at attempt 2 (20 samples at tt, mismatch kept in one group of devices and switched off in the rest with the kit's mm_ok parameter, resistors always on) gave sigma/mean of 0.23 % for the OTA, 0.15 % for the ZTC pair with the resistors, 0.23 % for the core mirror legs and 0.17 % for the output legs, 0.40 % in root sum. Halving the OTA part needs a pair four times larger, which costs 9 degrees of phase margin at ss_cold (attempt 3), and the mirror parts need larger units than the 233 drawn ones. Neither was taken.

The rhigh gain rests on the kit's corner files, which move rhigh and rppd together. Its statistical file draws them apart (sigma 8.3 % and 3.3 %), and with rhigh opposed to rppd the ss_cold current at 27 C reads 2.5095 uA, 25.5 % over 2.00 uA (crossings below). That case is listed in `signoff/pending`.

## Start-up

The pull-up is four 0.3 um by 10 um PMOS in series with their gates at vss, since 10 um is the longest gate that the model takes. It carries 0.76 uA at tt (0.69 at ss_cold, 0.81 at ff_hot), against 3.0 uA for the single device of the first cut. The injector is 0.5 um by 1 um. The start-up bench prints the pull-up current (pullup_ua) and the highest output current after the ramp (peak_ua).

The output overshoots during and after the ramp because the OTA slews pg back up at its tail current over about 25 pF of mirror gates and MIM. The peak after the ramp is 3.45 uA at tt, 4.96 uA at ss_cold and 2.03 uA at ff_hot (CI run of e1b887f). A weaker injector, a larger sense device and a larger MIM were tried at tt, ss_cold and ff_hot, and none lowered it by more than 10 %. The 0.5 um injector was kept because it lowers the peak at ff_hot from 5.35 to 4.41 uA and costs no row.

In the ramp benches the compliance source rises with the supply over the same ramp, so iout no longer sinks current through the output drain junction while vdd is at 0 V.

## Layout

One script, `layout/picoz_layout.py`, draws both cells with the kit's PCells (`make layout`). It reads device sizes from the netlists, so a retuned core is redrawn from `circuits/picoz_core.spice`.

picoz_array holds the 233 mirror and trim units (3 um by 10 um) in a 27 by 9 grid inside a ring of dummies, with an n-well tie strip under every row. Every leg is placed in point-symmetric pairs and bit 0 takes the centre, so each leg's centroid offset from the array centre prints as 0.000 um. Cascodes, switches and the pc diode are below the grid in the same n-well, the two NMOS sit in a substrate tie ring, and the MIM is centred over the grid.

picoz_core has one row with the vn capacitor, the ZTC pair and rhigh under the rppd serpentine, inside a ptap1 ring. The ZTC devices share one diffusion through their middle column, conduct in the same direction and have one gate strap. rppd is the kit's bent PCell turned on its side.

| cell | size | area | drc, lvs, pex | own rules (`make rules`) |
|---|---|---|---|---|
| picoz_core | 119.5 by 46.35 um | 5538 um2 | pass | worst N+ to tie 11.8 um |
| picoz_array | 123.64 by 162.05 um | 20036 um2 | pass | worst N+ to tie 3.6 um |

![picoz_core layout](picoz_core_layout.png)
![picoz_array layout](picoz_array_layout.png)

Extraction moves little. With picoz_array extracted the trim step is 1.7855 % at every corner, pg carries 1.38 pF of wiring (0.91 pF of it to vdd), vbn 229 fF and pc 43 fF. Magic puts the rppd and rhigh bodies on their own nets, with 0.305 pF from the rppd body to vss, while the rppd model keeps its own capacitance.

## Crossings

`make crossings` runs the shortest benches once at the corners that the specification's ranges allow beyond the three locked ones (`benches/crossings.toml`), with picoz_core and picoz_array extracted. Run on 2026-12-25 at effbee6, in 5.3 minutes on 2 cores. The trim figure is the untrimmed current at 27 C and 3.3 V.

| case | process, resistors, temperature, supply | function | trim at 27 C | phase margin | settle | supply current |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss, bcs, −40 C, 3.63 V | 2.3545 uA | 2.3708 uA | 60.1 deg | 5.1 us | 9.70 uA |
| ff_hot_low_supply | ff, wcs, 100 C, 2.97 V | 1.6020 uA | 1.6202 uA | 77.8 deg | 4.6 us | 6.37 uA |
| ff_cold | ff, wcs, −40 C, 3.63 V | 1.6446 uA | 1.6202 uA | 63.5 deg | 7.1 us | 7.28 uA |
| ss_hot | ss, bcs, 100 C, 2.97 V | **2.4106 uA** | 2.3708 uA | 75.0 deg | 1.4 us | 9.25 uA |
| ss_high_resistance | ss, wcs, 27 C, 3.3 V | 1.8612 uA | 1.8617 uA | 69.2 deg | 7.7 us | 7.50 uA |
| ff_low_resistance | ff, bcs, 27 C, 3.3 V | 2.0647 uA | 2.0653 uA | 71.5 deg | 4.3 us | 8.36 uA |
| ss_cold_high_resistance | ss, wcs, −40 C, 2.97 V | 1.8779 uA | 1.8617 uA | 60.2 deg | 8.3 us | 7.55 uA |
| ff_hot_low_resistance | ff, bcs, 100 C, 3.63 V | 2.0821 uA | 2.0653 uA | 77.3 deg | 0.3 us | 8.42 uA |
| ss_cold_rhigh_opposed | ss, rppd bcs, rhigh 1700 ohm/sq, −40 C, 2.97 V | **2.5111 uA** | **2.5095 uA** (25.5 %) | 59.8 deg | 5.7 us | 9.86 uA |
| ff_hot_rhigh_opposed | ff, rppd wcs, rhigh 1020 ohm/sq, 100 C, 3.63 V | **1.5409 uA** | **1.5498 uA** (22.5 %) | 77.9 deg | 5.5 us | 6.44 uA |

A 1 ms supply ramp starts the macro at ss_cold and ff_hot, settled by the end of the ramp (2.3545 and 1.6020 uA). trim_n4 at 0.5 or 0.75 of vdd switches its leg fully on (1.9786 uA at ff_hot against 1.602 at the nominal code, 2.4146 uA at tt), so the switch threshold lies above 0.75 of vdd. That is outside the pin levels of the port table (a high at least vdd − 0.3 V), and it is why a pin must never be left open or driven from a lower domain.

Three cases miss a row's limit, in bold. ss_hot reads 2.4106 uA against the 2.40 uA of function_corners. Between ss_hot and ff_hot the current spans a ratio of 1.505, more than the 1.5 of the window, so no centring holds both, and every variant of the core study missed this pair. The two rhigh-opposed cases miss by 5 and 2.5 % (R17 in `doc/design_review.rst`). All three are listed in `signoff/pending`. Start-up and loop hold at every crossing.

## Model

`model/picoz.va` is the output current as a product: a cubic in temperature about 27 C, a supply slope, the weights of the base leg and the five bit legs relative to code 12, an output slope, and a bias current for the supply. The model bench fits it at each corner from block runs on the transistors and then compares it with the transistors at the production code over −40 to 100 C at the trimmed bench's seven supply and compliance pairs. From `make model-cards` at f465f4d, picoz_core and picoz_array extracted:

| corner | current_nominal | tc1, ppm/C | weight_base | error_pct | prediction_error_pct |
|---|---|---|---|---|---|
| tt | 1.95522 uA | 4.9 | 0.823533 | 0.0054 | 0.00047 |
| ss_cold | 2.37080 uA | 187.6 | 0.823533 | 0.0064 | 0.00039 |
| ff_hot | 1.62011 uA | −168.1 | 0.823534 | 0.0128 | 0.00056 |

Fitted to the same block data at tt in a trial before the bench existed, a cubic left 0.005 % where a quadratic left 0.06 %. The supply slope is 0.008 to 0.014 %/V and the output slope 6e-6 per volt, so neither term matters to the agreement, and their change with temperature is left out. The weights match 56 and the binary legs over 68 to 1e-5, since every unit is one cascoded 3 um by 10 um device.

The project row trim_prediction holds the production procedure's weight table to the fitted weights within 1 %, the bound of model_agreement. The planted fault trim_pins_swapped wires bits 0 and 1 to each other's pins: the model follows it (error_pct 0.0054 % at tt), and the prediction figure reads 1.754 % (`signoff sim signoff/picoz.toml model --corner tt` on a patched copy at 6bd3f25).

## Design failures

| failure | cause | fix |
|---|---|---|
| A DC operating point at 150 uA with pg near 0.2 V and vr at the rail | With pg low the uncascoded vbn leg, and so the OTA tail, grows without bound, while the first OTA load (2 um by 10 um) could carry only a few uA. The inn device then holds pg low, a real latch | The load mirror is 6 um by 2 um (W/L 3, ten units' worth), so it can carry the whole tail and pull pg up from that state |
| Phase margin 3 degrees at tt | The start-up sense device (22 um by 10 um) put 1.1 pF on vr, and the vr pole fell near 200 kHz | Sense device 4.4 um by 2 um, phase margin 46 degrees |
| Phase margin 52 degrees at ss_cold | The unity-gain frequency follows the core current and reached 460 kHz | OTA tail halved (0.15 uA), a 5.4 pF MIM from pg to vdd, the vn MOS capacitor doubled. 71, 61 and 79 degrees at tt, ss_cold and ff_hot |
| The trim bench reported 4.3 to 6.1 uA for codes 0 to 26 | Gmin and source stepping failed on the floating switch and cascode nodes of the off bit legs, and ngspice fell back to a transient operating point that was not settled, then swept on from it | `.option rshunt=1e12` (3.6 pA at 3.6 V) in `benches/operating_point.spice`, which the DC benches include, after which every operating point converges by gmin stepping |
| The start-up injector read 2.6 pA at tt | That was the shunt current of its node, while the shunt still sat in the options of every bench; the injector itself carries 3.2e-5 nA | The shunt only in the DC benches; the transient benches run without it |
| The function bench ran its transient twice, and the second measure failed | A `run` in the control section repeats the deck's `.tran` in batch mode | No `run` where the deck holds the analysis |
| The start-up bench's pull-up figure read 'failed' | The same double run: the bench held `.tran` and `run`, and the second parameter measure failed in ngspice | The analysis and its measures moved into the control section |
| Untrimmed spread ±20.0 % after centring, 48 of 150 samples outside | The paired corners fill the window (first cut, above) | rhigh share and re-centring (attempt 4) |
| Tempco 234 ppm/C at ss_cold | Re-centring the current at a fixed pair width lifted ss further above its tracking point | W re-balanced with the tempco bench at both corners |
| The trimmed bench stopped on a transient operating point at tt | At 2.97 V and 2.2 V compliance the DC sweep's step from 70 to 80 C failed to converge, and gmin and source stepping failed from there | 5 C steps in the trimmed sweeps, which converge at every point |
| NW.e1 at four places in picoz_array | The n-well enclosed its ties by 0.5 um, but inside thick oxide the rule is 0.62 um | The well reaches 0.7 um past the ties |
| Pin.f_M3 at 22 places in picoz_array, Pin.f_M2 at vr and vn in picoz_core | Pin boxes wider than the wires under them | Pin boxes as wide as the wire, and metal under each pin |
| TGO.e at one place in picoz_array | Widening the well left the NMOS thick oxide 0.8 um from the well's, under the 0.86 um merge distance | NMOS moved 0.3 um down |
| Phase margin 56.9 degrees at ss_cold, extracted, with the rhigh core | The rhigh share raised the vn impedance and the unity-gain frequency, as the core change's review found | MIM from 5.4 to 8.4 pF (75 um square), 60.1 degrees |
| core_tempco and array_trim_step judged on the schematic | In kind analog signoff judges a row on the schematic while any listed cell has no layout, and the OTA and start-up are never drawn | Each drawn cell's configuration lists that cell alone and takes the other blocks as plain netlists through `[spice] include` |
| The first model fault, the bit 4 leg generated with 14 units, gave no figure | The layout script drew the 14 um single-finger switch of that leg into the pc and trim_n4 wires, so extraction found shorted ports, and a run that gives no value is no catch | The fault wires the switches of bits 0 and 1 to each other's pins, which the script draws as it is. The script draws cleanly only the leg counts of the design |
| The first model put the trim pins' threshold at half the supply | The switch's source sits a gate drive below vdd, and the crossing runs had already shown a pin at 0.75 of vdd turning its leg fully on | A sweep of trim_n4 at tt, 27 C, 3.3 V, picoz_core and picoz_array extracted, switched the leg half on at 2.74 V. The model's threshold is vdd − 0.56 V with a tanh width of 0.087 V |

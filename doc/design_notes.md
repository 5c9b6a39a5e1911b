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

With every block drawn, the CI run of f783973 found sample 39 at 20.484 % at ss_cold (2.4097 uA), 1.5 % above the corner's nominal at all three corners, while the other 149 samples stay inside (19.66 % at worst). The same 50 seeds read 19.72 % at 4d03797 and 19.97 % at da178b8. The seeds draw each device's mismatch in the netlist's device order, so every added device (the OTA's and start-up's extracted devices, the resistor dummies) gives every device after it a new draw, and which sample lands where moves from one netlist to the next. Even turning mismatch off on one dummy changed sample 39 by 0.04 %, so the draw cannot be split by block. The design leaves 1.2 % between the corners' 18.8 % and the window, about 2.6 sigma at sigma/mean 0.46 to 0.54 %, so with a normal tail one of 50 samples falls outside at ss_cold or ff_hot in about a third of such sample sets. The row stood in `signoff/pending` with this figure and the attempts above until the slope legs' redraw gave a new draw, in which the worst sample reads 19.80 % (Matching).

The locked mismatch row and the 600-sample record read mismatch at 27 C and 3.3 V only, and function_corners, which reads each corner at its own temperature and supply, runs no samples. At ff_hot's own 100 C and 3.63 V the corner keeps 0.3 % above 1.60 uA (1.6050 uA, CI run of 1f845a7), less than a local sigma near 0.4 % (mismatch_sigma 0.41 % at tt), so many ff_hot parts read below 1.60 uA there, where at 27 C and 3.3 V the corner keeps 1.1 % (trim_untrimmed, 18.87 %). No mismatch run at a corner's own temperature and supply is recorded. The cause is the spread above, so no new attempt was made; the case stands in `signoff/pending` under untrimmed_tail and in the datasheet's Known limits.

A group-wise mismatch run at attempt 2 (20 samples at tt, mismatch kept in one group of devices and switched off in the rest with the kit's mm_ok parameter, resistors always on) gave sigma/mean of 0.23 % for the OTA, 0.15 % for the ZTC pair with the resistors, 0.23 % for the core mirror legs and 0.17 % for the output legs, 0.40 % in root sum. Halving the OTA part needs a pair four times larger, which costs 9 degrees of phase margin at ss_cold (attempt 3), and the mirror parts need larger units than the 233 drawn ones. Neither was taken.

The rhigh gain rests on the kit's corner files, which move rhigh and rppd together. Its statistical file draws them apart (sigma 8.3 % and 3.3 %), and with rhigh opposed to rppd the ss_cold current at 27 C reads 2.5144 uA, 25.7 % over 2.00 uA (crossings below). That case is listed in `signoff/pending`.

## Simulation time

`make check` took 160 CPU minutes at 50fdb05, and the trim bench's 153 runs were about 120 of them. Its DC sweep of the 32 codes fell back to dynamic gmin stepping at 27 of the 32 codes. Two things caused it. A bit that turns on with iout free swings iout in the first Newton steps: with iout tied to the compliance node by 1 Ohm, 31 of the 32 code steps converged directly at tt. And ngspice puts rshunt on every node, the seven internal nodes of each PSP device included, so at 1 TOhm the internal gate nodes of the 233 mirror units drew 0.6 nA out of pg. That moved the OTA input by 0.4 mV and every DC figure by about 0.04 % against the transient benches (the trim bench read 1.95916 uA at tt, the function bench 1.958 uA), and it left code steps at ff falling back. The trim bench now steps the code from 31 down with iout held by `benches/code_hold.spice`, reads each code released, and holds it again, and it runs with rshunt at 100 TOhm. The other DC benches take rshunt at 10 TOhm (60 pA from pg, 0.004 %), because at 100 TOhm the model bench's operating point at ss_cold with the supply at 0 V fell back to a transient one. The model bench's code sweep is held the same way. Every figure of the benches is the same reading as before, at the same codes, conditions and samples, and the DC figures moved by the 0.04 % of the shunt (tt untrimmed 1.9583 uA). The shunt had also made most of the output's DC supply sensitivity. Refitted at ab70815, the model cards' supply slope at tt is 0.0062 %/V against 0.0205 %/V and their output slope 14 % lower, and the rejection record reads −84.1 dB/V at DC at tt against −73.8 dB/V (ss_cold −80.1 against −74.7, ff_hot −106.3 against −72.8); from 1 kHz up it is unchanged.

One run of each bench at tt with every block extracted, user CPU seconds (`time signoff sim signoff/picoz.toml BENCH --corner tt --samples 0`, ten benches at a time and trim alone, before at 50fdb05):

| bench | before | after | change |
|---|---|---|---|
| trim | 75.4 | 11.2 | held code steps, rshunt 100 TOhm |
| model | 223.3 | 86.1 | held code sweep, rshunt 10 TOhm |
| trimmed | 39.4 | 29.4 | rshunt 10 TOhm |
| pins | 33.5 | 31.5 | rshunt 10 TOhm |
| tempco | 10.3 | 8.3 | rshunt 10 TOhm |
| loop | 19.1 | 15.4 | rshunt 10 TOhm |
| zero_state | 11.6 | 9.5 | rshunt 10 TOhm |
| ztc | 2.2 | 1.8 | none |
| function, startup, supply | 16.7, 19.2, 18.2 | 12.2, 16.6, 11.9 | none, transients; the difference is the machine's load |

The model bench with the slope words took 298 user CPU seconds at tt with every block extracted (GNU time of `signoff sim signoff/picoz.toml model --corner tt --samples 0`, 1694d49's code), against 88 s before: 29 s for the block runs, 150 s for the 64 slope word sweeps (2.3 s a word, most of it the first point's dynamic gmin stepping) and 121 s for the comparison on the transistors, whose 40 temperature sweeps are twice the 20 of before. A nested sweep of temperature and word in one `dc` falls back to gmin stepping at every word as well. `signoff run` runs the bench at the three corners, and again at the three for each of the two faults that aim at its rows (trim_pins_swapped and slope_pins_swapped), so nine runs of about 300 s stand where six of 88 s stood: about 36 CPU minutes more for `make check` by that estimate. The CI run of 1f845a7, which also runs the bench two_temperature, took 93.7 CPU minutes against the 67.6 of 48218f4.

Over the three corners with 50 samples each, 142 of the 153 trim runs fell back only for their first operating point and the other 11 one to six times more (9.2 s a run on 6 cores). The whole `signoff run signoff/picoz.toml` took 54 CPU minutes with the other DC benches at 10 TOhm, before the trim bench's own shunt. In the CI run of ab70815 on a clean clone, `.ci/run` took 48.2 CPU minutes (10.6 minutes on 8 cores), against 160 before. The three-gate candidate of the next section is far slower (Matching).

## Matching

With every block drawn, sigma/mean of the untrimmed current is 0.46 to 0.54 % and the paired corners sit at ±18.8 %, so 2.2 to 2.6 sigma is left inside the ±20 % window, and trim_untrimmed_mismatch misses by one sample of 150 (Untrimmed spread, above). The record of mismatch by device group (`make record-mismatch`, `doc/records/mismatch.md`) shows where it comes from. It runs 50 samples at tt on the schematic netlists with the kit's mismatch kept in one group at a time (mm_ok=0 on every other device):

| group | design (netlists of 50fdb05) | three-gate candidate (netlists of 229acfb) |
|---|---|---|
| OTA | 0.200 % | 0.102 % |
| ZTC pair and resistors | 0.148 % | 0.162 % |
| core legs | 0.274 % | 0.137 % |
| output legs | 0.178 % | 0.084 % |
| start-up and bias | 0.001 % | 0.003 % |
| root sum of squares | 0.411 % | 0.250 % |
| every group at once | 0.367 % | 0.245 % |

The mirror units cause most of it. A 3 um by 10 um unit carries 29 nA at W/L 0.3, which is moderate inversion with gm/Id near 16 /V, the worst matching for its area. The candidate replaces every ratio unit with three 1 um by 10 um gates in series. `tools/unit_study.py 3x1x10` of the plan (two 68-unit legs, 40 seeds, reltol 1e-5) gives VSG 0.890, 1.009 and 0.750 V, gm/Id 7.4, 7.8 and 7.0 /V and a leg-ratio sigma of 0.114, 0.123 and 0.107 % at tt, ss at −40 C and ff at 100 C. Four 0.75 um gates measured no better in the plan's study (0.122 to 0.129 %) at 1.6 times the simulation time, so three gates were taken although gm/Id stays above 6 /V. The candidate also has the ZTC device as four 3.2 um by 10 um gates in series with rppd re-centred to 714 kOhm (five pieces of 109.56 um), the vn capacitor halved, the OTA pair at 40 um by 4 um, the OTA load at 1.6 um by 8.4 um (W/L 0.19), no MIM, and the pc diode at 1 um by 20 um.

The candidate was built and drawn, and each block passes on its own. In the runs of each block's configuration, picoz_array passes drc, lvs and pex with array_trim_step at 1.7855 % (132.84 by 197.00 um, the units in upright three-gate stripes inside a ring of vdd dummies, every leg at the grid centre with equal coverage on every layer from Metal1 up), picoz_core passes with core_tempco at 26.9, 179.0 and 176.3 ppm/C (117.34 by 45.35 um), and picoz_ota passes with ota_phase_margin at 76.7, 70.3 and 81.1 degrees (60.83 by 25.99 um). At ss_cold with 2.2 V on the output, every unit's drain-side gate keeps 0.21 V or more over its VDSAT and every cascode 0.21 V or more (operating-point values of the schematic). The whole macro with all three new blocks was not drawn. At tt on the schematic the output is 1.9633 uA, the tempco 26.9 ppm/C and the phase margin 77.3 degrees at 70 kHz. The corners were not re-centred, and no mismatch row was run on the candidate.

It was not adopted, because its simulation time is far beyond the CI budget:

| run at tt, user CPU | design | candidate |
|---|---|---|
| trim, held code steps, rshunt 1 TOhm | 13.1 s, every block extracted | 159 s on the schematic, every code step falls back to gmin stepping |
| trim, plain code sweep, rshunt 1 TOhm | 75.4 s, every block extracted | 372 s with the array extracted, the other blocks schematic |
| startup | 19.2 s, every block extracted | 1046 s with the array extracted, the other blocks schematic |
| function | 16.7 s, every block extracted | stops on the schematic with "Timestep too small" at 4.06 us of the supply ramp |

The trim bench's 153 runs alone would take about 950 CPU minutes. The array's 516 dummy gates are 45 % of the extracted trim run and 28 % of the start-up run, but most of the cost is numerical, and it has two causes (next section): the kit's PSP103 takes every Newton step in full, which the inner nodes of a series stack cannot absorb when a leg turns on or off, and ngspice's default solver fills the three-gate array's matrix. With KLU and the code ramped in steps of 1/64, the extracted trim run took 99.8 s and the start-up run 53.6 s, still about nine times the design's trim run. The candidate is kept in the history at d97787e (`git log d97787e`), so the next attempt starts from its drawn blocks.

In the CI run of 3295c5e, with the slope legs drawn, trim_untrimmed_mismatch is met: the worst of its 150 samples is ss_cold sample 39 at 19.80 %, and the spread of the 50 samples is 0.44 % at ss_cold (mean 18.74 %) and 0.36 % at ff_hot (mean 18.84 %), so the corners keep 2.9 and 3.2 of those sigmas, short of the 4 that the plan asks for. The array's redraw reordered Magic's extracted netlist, and with it the mismatch draws, so this is a new sample set rather than a better design: the same sample read 20.58 % in the CI run of 85172ad before the slope switches were moved under their cascodes. A later change of the drawn cells can again draw one sample outside.

The candidate's OTA does not go in on its own. With today's units and its load of 1.6 um by 8.4 um, the DC sweeps settle in the high-current state at every corner (zero_state 91.6, 79.8 and 101.0 uA at tt, ss_cold and ff_hot, the loop bench's operating point 74.3, 61.9 and 84.6 uA, schematic), and the start-up transient still settles but peaks at 61.9 uA at ss_cold. In that state the ten-unit bias leg sets the tail, and the load must carry it. The bias leg is ten units of W/L 0.3 today, ten times the W/L of three 1 um by 10 um gates in series, so the load's W/L follows the units, and the OTA change waits for them.

## Simulation time of the three-gate units

With the three-gate units the trim bench took gmin stepping at every code, and the transients spent most of their time in LU factors. These are two separate causes.

DC code steps: the kit's PSP103 has no Newton limiting (no `$limit` in its Verilog-A), so ngspice takes every Newton step in full. In a three-gate unit the two inner nodes and the leg drain hang only on neighbouring channels in saturation or at a VDS near 0, so a step that turns a bit leg on or off sends the first iterates tens to hundreds of volts off, the drain-side gate conducts in reverse into the inner node, and the error runs up the stack. One leg's operating point from zero swings its inner nodes between −317 V and +902 V and converges after 203 iterations, against 32 with one 3 um gate. A DC step of its pin takes 165 iterations to turn the leg off and 521 to turn it on, against 18 and 69 with one gate. The same leg with ngspice's built-in BSIM4, which limits each step, converges in 16 iterations with three gates and in 19 with one. The floating node between an off switch and its cascode is not the cause: the leg needs as many iterations with and without rshunt, and with the switch below the cascode its operating point and two pin steps take 1967 iterations against 1381 (rshunt 1e12).

Transients: Sparse 1.3, ngspice's default solver, picks its pivots by value, and on the three-gate array its pivot order fills the matrix. Why that order is so much worse than on the one-gate array was not found. On the function deck's first 0.4 us it makes 223295 fill-ins on 34402 entries, and an LU factor takes 145 ms. KLU makes 5201 fill-ins, and a factor takes 0.35 ms, for the same 167 iterations. With the one-gate array of 129eccc in the same deck, Sparse 1.3 makes 703 fill-ins. The function bench's stop at 4.06 us ("timestep too small", trouble node trim_n4) goes away with KLU and no other change, so this stop also comes from the solver. The transient's iteration count does not change with the solver.

| bench, schematic at tt | run | CPU s | figures | largest change |
|---|---|---|---|---|
| trim | as is, Sparse 1.3 | 198.7 | reach_low 21.83888 %, reach_high 21.42806 %, step 1.785448 %, untrimmed 1.831807 %, code 12 1.963364 uA; gmin stepping at all 32 codes | reference |
| trim | `.option klu` | 151.6 | gmin stepping at all 32 codes | 8.4e-5, untrimmed |
| trim | code in steps of 1/64, pins ramped between codes | 63.1 | gmin stepping at 3 points of 1985 | 4.1e-6, reach_low |
| trim | the same with steps of 1/32, ngspice alone | 56.0 | gmin stepping at 6 points of 993 | 4.1e-6, reach_low |
| trim | steps of 1/64 and `.option klu` | 48.6 | gmin stepping at 3 points | 9.9e-5, untrimmed |
| function | as is, Sparse 1.3 | 290 to the stop | stops at 4.06 us, no figure | none |
| function | largest step 81 ns, Sparse 1.3, ngspice alone | 810.2 | 1.960959 uA | none to compare |
| function | `.option klu` | 20.8 | 1.960943 uA | 8.2e-6 against the 81 ns run |
| startup | as is, Sparse 1.3 | 722.6 | settle 31.69396 us, peak 6.3942 uA, injector 7.7843 fA | reference |
| startup | `.option klu` | 21.4 | settle 31.69414 us, peak 6.3942 uA, injector 7.7653 fA | 5.7e-6 in settle time; injector 2.4e-3 |
| startup, every block extracted | `.option klu` | 53.6 | settle 33.2347 us, peak 6.1312 uA | plain run not repeated |
| trim, every block extracted | as is, Sparse 1.3 | 353.6 | untrimmed 1.831647 %, reach_low 21.83888 %; gmin stepping at all 32 codes | reference |
| trim, every block extracted | steps of 1/64 and `.option klu` | 99.8 | gmin stepping at 3 points | 2.9e-5, untrimmed |
| loop and zero_state | as is, Sparse 1.3 | 31.9 | phase margin 77.3324 deg, gain at 10 Hz 71.636 dB, zero_state 1.963367 uA | reference |
| loop and zero_state | `.option klu` | 26.4 | phase margin 77.3283 deg, gain at 10 Hz 73.651 dB, zero_state 1.963371 uA | 5.3e-5 in phase margin; 2.0 dB at 10 Hz |

The best remedy is `.option klu` in the transient benches and the trim bench, with the trim bench's code swept in steps of 1/64: 34 times faster for the start-up bench, a figure again for the function bench, and 4.1 times faster for the trim bench (3.5 times extracted). Neither changes the circuit or the conditions: the ramped sweep reads only the integer codes, where the pins are those of `benches/drive.spice`. The untrimmed figure moves by up to 9.9e-5 because it is the 1.8 % difference between two currents, and the currents move by 2e-6, well inside reltol; extraction alone moves it by as much (8.7e-5). The injector figure is 7.8 fA, below abstol (1 pA), so neither solver resolves it, and it is not a row. KLU is not for the loop bench yet: its gain at 10 Hz moves by 2.0 dB, the same with reltol at 1e-6 for both solvers, so the two AC solves differ and which one is right was not found. ztc, tempco, pins, supply, trimmed and model were not run with KLU. The stops in supply dips and slow ramps under Start-up may have the same cause as the function bench's; they were not run. A unit drawn as one device would also end the gmin stepping, at the cost of the three mismatch draws of each unit; that was not run.

Runs: `signoff sim signoff/picoz.toml trim|function|startup --corner tt --samples 0 --schematic -j 1` for the plain runs, with the trim bench as it stands (codes 0 to 31 upwards, no hold on iout), and the same on copies of the configuration with `klu` added and the trim deck replaced; two rows ran ngspice alone on the deck that signoff wrote. The leg is one unit, a 0.3 um by 10 um switch with its gate at 0 V or 3.3 V and a 0.5 um by 1 um cascode, with pg at 2.41 V, pc at 2.19 V, iout at 1.6 V and vdd at 3.3 V, at tt. ngspice raises any iteration limit below 100 to 100, so the iterates were read from its non-convergence dump at limits of 100 and up, with gmin stepping, source stepping and the transient operating point turned off (`optran 1 0 0 0 10u 0`).

### Budget of the three-gate units

With the held code sweep in the trim bench, the three-gate units were tried again, with six ways of sweeping the code. One trim run at tt, user CPU seconds:

| sweep | netlist | CPU s | points that fell back to gmin stepping | largest difference from the DC reading |
|---|---|---|---|---|
| held code steps, Sparse 1.3 | candidate, array extracted | stopped at 804 s, unfinished | every code step so far | none |
| held code steps, KLU | candidate, array extracted | 175.3 | 21 of 96 | reference |
| held code steps, KLU | candidate with steered bit legs, schematic | 81.2 | 15 of 96 | reference |
| codes in Gray order in a DC sweep, the changing pin ramped in 1 to 16 steps, KLU | candidate with steered bit legs, schematic | 76.8 to 125.8 | 13 to 26 | 5.1e-6 |
| codes in Gray order in a transient, 4 us a code, KLU | candidate with steered bit legs, schematic | 36.0 | none | 1.6e-6 |
| the same, 2 us a code | candidate with steered bit legs, schematic | 33.8 | none | 2.9e-6 |
| the same, 4 us a code | candidate, array extracted | 50.1 | none | 4.7e-3, too slow to settle |

A steered bit leg sends its units' current either to iout or, through a 0.3 um by 10 um NMOS on the same pin, to vss, so its units and cascode always conduct and only the node below the cascode moves. With the series switch of the candidate, an off leg's inner nodes float up towards vdd and settle more slowly than the 4 us that each code gets in the transient, so its readings differ from the DC ones by up to 0.47 %. Seven transient settings were run on the steered legs, and four stopped before the last code, with larger time steps or slower pin edges. One leg alone shows why no DC sweep of three-gate units is cheap. With pg, pc and iout held, a 3.3 V step of its pin takes 67 to 128 Newton iterations with one 3 um by 10 um gate, and 136 to 1453 with three 1 um by 10 um gates, series switch or steered. Smaller steps do not bring the count down steadily, since ramps in steps of 0.33 V and 0.165 V took from 84 to 1800 iterations, which is what Newton steps without limiting do. `.option nodedamping`, wider iteration limits and another rshunt did not change this.

An iteration of the extracted candidate takes 7.7 ms and one of its schematic 3.8 ms, because the array's 516 dummy gates are 41 % of the extracted array's 1261 devices. Reading and expanding the extracted netlist takes another 5.8 s a run. The locked mismatch rows take 153 trim runs. At the best accurate figure above, 36 s a run, they need 92 CPU minutes on the schematic, and with the array extracted about 58 s a run, or 148 CPU minutes. The other benches take about 25 CPU minutes today and would take about three times as long on three times the devices. `make check` with three-gate units would therefore take about 170 to 220 CPU minutes, against the budget of 120. With this ngspice and the kit's PSP103, strong-inversion units of gates in series are out of reach within the budget. What would change that is outside the design: a larger CPU budget, fewer samples in the locked mismatch rows, or a simulator that limits the Newton steps of the kit's model. Two gates of 1.5 um by 10 um match only 15 % better than today's unit (section Matching margin of the plan), and they have the same inner node.

Runs: the first two rows on copies of the deck that `signoff sim signoff/picoz.toml trim --corner tt --samples 0` wrote for the candidate, with `klu` added to its options; the steered rows from `signoff sim signoff/picoz.toml trim --corner tt --samples 0 --schematic -j 1` in a tree of the candidate with the bit legs steered, and the transients on ngspice alone with the same header, cells and loads, the pins driven by piecewise-linear sources through the bench's 10 kOhm with 0.1 us edges. The DC reference of the extracted transient is the ramped run of the table above. The leg is the one of the table above, with and without the steering NMOS.

## Start-up

The pull-up is four 0.3 um by 10 um PMOS in series with their gates at vss, since 10 um is the longest gate that the model takes. It carries 0.76 uA at tt (0.69 at ss_cold, 0.81 at ff_hot), against 3.0 uA for the single device of the first cut. The injector is 0.5 um by 1 um. The start-up bench prints the highest output current after the ramp (peak_ua). It no longer prints the pull-up current, because the drawn start-up is simulated extracted and its devices are renumbered there, so the pull-up is counted only within supply_current.

The output overshoots during and after the ramp because the OTA slews pg back up at its tail current over about 25 pF of mirror gates and MIM. The peak after the ramp is 3.45 uA at tt, 4.96 uA at ss_cold and 2.03 uA at ff_hot (CI run of e1b887f). A weaker injector, a larger sense device and a larger MIM were tried at tt, ss_cold and ff_hot, and none lowered it by more than 10 %. The 0.5 um injector was kept because it lowers the peak at ff_hot from 5.35 to 4.41 uA and costs no row.

In the ramp benches the compliance source rises with the supply over the same ramp, so iout no longer sinks current through the output drain junction while vdd is at 0 V.

The settle figures of the startup bench hold under that condition, with the pin drives rising with vdd too. A load node that is up before vdd rises drives the output's drain junction into vdd while vdd is low, and the output settles later. That case was run outside the project's benches and records, on the startup deck with the compliance source at its voltage from the start, and that deck is not committed: it settled later than the ramped case but within 50 us at tt, ss_cold and ff_hot (code 12 at 1.6 V), at ff_hot's trimmed code 28 with the node at 2.2 V, and after a 1 us ramp at ff_hot. No bench or record of the project runs it, so the datasheet gives it in words.

Supply dips with 1 us edges and slow ramps used to stop ngspice at tt with "timestep too small, trouble with node trim_n4". trim_n4 is only the bench's first free node in ngspice's own order: moving the macro ahead of the drive names vr at the same instant, tying trim_n4 to vdd names trim_n3, and tying all five pins to the rails names iout, with the stop still there. Five other pin drives and `itl4=100` stop at the same instants, so Newton fails inside the macro and not in the drive, and the drive is unchanged. Code 0, with every bit leg off, stopped most often. With the OTA and start-up drawn and gear integration, every dip and ramp of `make record-dips` runs and recovers at every corner; the records list any stop as failed. No single device was found to be the cause.

## Loop

The plan put the unity-gain frequency at 200 to 300 kHz at every corner. The OTA's tail follows the core current, which is 1.47 times higher at ss_cold than at ff_hot, and both the input pair and the mirror units run in weak inversion, so the loop gain goes as the tail current over the thermal voltage at each end. The frequency therefore spreads about 3 to 1 between ss_cold and ff_hot, twice the window's 1.5 to 1, and no tail size holds the window at every corner.

| attempt | tail | unity-gain frequency tt / ss_cold / ff_hot | phase margin at ss_cold | outcome |
|---|---|---|---|---|
| before | 1 um by 4 um | 190 / 324 / 106 kHz | 60.1 degrees, extracted core and array | ss_cold above the window |
| 1 | 1 um by 5 um | not recorded | 55.7 degrees with 130 fF more on vr | too little margin for the routes and shield |
| 2 | 1 um by 6 um | 132 / 226 / 74 kHz | 72.2 degrees, all four blocks extracted | kept |

Runs: attempt 2 from `signoff sim signoff/picoz.toml loop --corner tt,ss_cold,ff_hot` with all four blocks extracted at da178b8; the others from the OTA's sizing runs on a scratch copy of the deck. The tail is sized so that ss_cold, the corner with the least margin, sat in the window at da178b8 with 60 degrees kept against 130 fF more on vr, and tt and ff_hot below it, which costs them nothing but settling speed. Since the slope legs (3ba25b1), which hang 45 more unit gates on pg, the loop reads 112, 193 and 63 kHz (CI run of 1f845a7), so ss_cold is now under the window too. Holding the window everywhere needs a tail current that rises with temperature or a degenerated pair, a change of the OTA's topology, and it is listed in `signoff/pending`.

## Trim pins

The port table promises the output at pin highs of vdd − 0.3 V and lows of 0.3 V. The first switches (1 um by 0.5 um a unit) leaked at ff_hot, where a high pin leaves 0.3 V of source-gate voltage, and the output moved 10.4 % at code 0 (`benches/pins.sp` at ff_hot, schematic). A single sg13_hv_pmos at ff and 100 C with 0.3 V of source-gate voltage carries about 1.1 nA for each unit of W/L, nearly independent of L from 4 to 10 um, so the off legs must sum to a W/L well under 1.5 for 0.1 % of a 1.6 uA output.

| attempt | switch, a unit | W/L of the 31 off units | pin_shift_pct at ff_hot | outcome |
|---|---|---|---|---|
| first cut | 1 um by 0.5 um | 62 | 10.4 | missed |
| 1 | 0.3 um by 10 um | 0.93 | 0.081 | met, 19 % margin |
| 2 | 0.15 um by 5 um (0.3 um at least) | 0.96 | 0.094 | met, 6 % margin |
| 3 | 0.2 um by 10 um (0.3 um at least) | 0.63 | 0.056 | kept |

Runs: `signoff sim signoff/picoz.toml pins --corner ff_hot --schematic` for each size, and the last with all four blocks extracted (0.0563 %). The pins bench compares codes 0, 12 and 31 at the stated levels with the same codes at the rails, and the project row pin_levels holds the result to 0.1 %. The switch drop when on is the same in every leg, because W follows the unit count, and the trimmed bench with the new switches reads 1.33 % at ss_cold, where the output stack has the least headroom (schematic). The base switch's 11.2 um finger lowered the cascodes by 3.75 um in the array.

## Temperature-slope trim

After the one-point trim the corners keep slopes of opposite sign, ss_cold rising and ff_hot falling, because the rppd corner moves the ZTC device along its curve. The slope trim moves it back by changing the ZTC leg's share of the mirror. The ZTC leg is a fixed part of 50 units and six switched bits of 1, 2, 4, 8, 16 and 32 units on pins slope_n5 to slope_n0, each bit with its own cascode and, under the cascode, a switch into vn. A pin at vss switches its units in, so the leg holds 50 plus the slope word in units, 50 to 113, and the nominal word 18 (pins 101101) gives the resistor leg's 68, at which every locked row is judged. More units in the ZTC leg lower its current density for the same loop current, so the slope rises and the current rises with the word. A part that reads high (ss-like) wants a lower word, which also brings its current down towards 2 uA.

The slope bench (`benches/slope.sp`) sweeps every word from −40 to 100 C in 10 C steps and reads the output at 27 C, at the nominal output code. On the schematic at cc5d2d3:

| corner | word 0 (50 units) | word 18 (68) | word 38 (88) | word 63 (113) | best word, box TC |
|---|---|---|---|---|---|
| tt | 1.7206 uA, 243.9 ppm/C | 1.9585 uA, 32.8 | 2.2238 uA, 192.9 | 2.5685 uA, 403.9 | 19, 28.72 ppm/C |
| ss_cold | 2.0882 uA, 79.7 | 2.3746 uA, 170.2 | 2.6928 uA, 401.7 | 3.1051 uA, 650.1 | 5, 24.82 ppm/C |
| ff_hot | 1.4238 uA, 405.7 | 1.6228 uA, 187.8 | 1.8454 uA, 35.0 | 2.1353 uA, 186.5 | 38, 35.03 ppm/C |

A word moves the box TC by 10 to 13 ppm/C and the current by 0.6 to 0.75 %. The 10 C steps move the box TC at the nominal word by under 0.1 ppm/C against the tempco bench's 5 C steps (32.89 against 32.9 ppm/C at tt). The project row slope_reach holds the best word's box TC to 50 ppm/C at every corner, the bound that the two-temperature trim is to meet. The words above about 45 are beyond every corner's need, and the sixth bit was kept binary so that the word is the inverted pin word as for the output trim.

The first sizing had five bits over a fixed part of 55, as the plan proposed, and the review before layout showed that ff_hot's best count, 88 units, lay past its top word (R49 in the design review). The switches of the slope bits have half the output switches' W/L a unit (0.1 um by 10 um a unit, 0.3 um at least). With the output switches' W/L the pins bench read 0.098 % at ff_hot with the slope word at 0, where every slope switch is off with its pin at vdd − 0.3 V and leaks into vn, against the 0.1 % of pin_levels; with half of it, 0.075 %. Each switch sits under its cascode, between the cascode and vn, unlike the output bits' switches. Its drop then falls on the cascode (0.48 V over VDSAT left at ss_cold with every bit on), the slope units carry the fixed units' current to within 1e-6, and its gate sits between two nodes that do not follow vdd (next paragraphs).

At the extreme words, on the schematic at cc5d2d3 (`signoff sim signoff/picoz.toml loop|startup|zero_state --corner tt,ss_cold,ff_hot --samples 0 --schematic --at slope=0,63`):

| figure | tt, word 0 / 63 | ss_cold, word 0 / 63 | ff_hot, word 0 / 63 |
|---|---|---|---|
| phase margin | 82.3 / 77.2 degrees | 77.5 / 70.9 degrees | 85.5 / 81.7 degrees |
| unity-gain frequency | 96 / 166 kHz | 171 / 269 kHz | 52 / 100 kHz |
| start-up settle | 24.5 / 16.1 us | 17.6 / 12.1 us | 32.9 / 19.7 us |
| zero_state, up and down | 1.7206 / 2.5685 uA | 2.1044 / 2.9977 uA | 1.3826 / 2.1787 uA |

With every block extracted, at d862e9e (the same command without `--schematic`):

| figure | tt, word 0 / 63 | ss_cold, word 0 / 63 | ff_hot, word 0 / 63 |
|---|---|---|---|
| phase margin | 81.8 / 76.0 degrees | 76.8 / 69.3 degrees | 85.2 / 80.7 degrees |
| unity-gain frequency | 94 / 163 kHz | 168 / 265 kHz | 51 / 99 kHz |
| start-up settle | 12.3 / 4.7 us | 13.4 / 8.0 us | 12.6 / 1.6 us |
| zero_state, up and down | 1.7206 / 2.5685 uA | 2.1044 / 2.9977 uA | 1.3825 / 2.1787 uA |

The zero_state rows' window of 1.60 to 2.40 uA is the nominal word's; at the extreme words the sweeps are read for a state other than the operating point, and each reaches it both ways.

vn carries up to six more switch drains, and the lowest phase margin, 70.9 degrees, is at ss_cold with every bit on, where the loop current is highest. At the nominal word the ZTC leg holds 68 units as before, so the core ratio's mismatch is unchanged: the locked mismatch rows on the schematic with the five-bit sizing read 19.73 % at worst (ss_cold sample 38) and sigma/mean 0.38 to 0.45 % (`signoff sim signoff/picoz.toml trim --samples 50 --schematic`). With every block extracted (CI run of 3295c5e), slope_reach reads 28.72, 24.82 and 35.02 ppm/C at tt, ss_cold and ff_hot, pin_levels 0.075 % at ff_hot, and every locked row is met at the nominal word (trim_untrimmed_mismatch with 0.20 % to spare, Matching).

The slope switches were first drawn as the output bits' are, over their cascodes, and their gates then held vdd ripple as the base switch's had (Supply rejection). On the schematic at tt that version reads −68.1 dB/V at 1 kHz and −29.2 dB/V at 100 kHz, and with the switches under their cascodes −71.3 and −31.3 dB/V, the same as with the switches shrunk to 0.3 um by 0.5 um. With every block extracted the record reads −62.2 dB/V at 1 kHz and −22.7 dB/V at 100 kHz at tt (318f649), against −61.1 and −21.6 with the switches over their cascodes (8c26992) and −66.5 and −26.6 before the slope legs (111f61c). The remaining 4 dB appear only in the extracted array, and they come from the vbn track in the unit rows.

Every leg's drain track follows vdd (0.99 to 0.995 V/V at 1 kHz at tt), an on leg's since its cascode's source follows pc and an off leg's through its units, so a capacitance from a drain track to a quiet net takes ripple current out of that leg, while one to another drain track, pg or vdd carries almost none. vbn is the one quiet track in the rows, and it lies between drain_n and drain_base. The current taken from drain_base leaves the output directly, 1.0 nA/V at 1 kHz through 160 fF or −65.9 dB/V of 1.96 uA, and the one taken from drain_n moves the core's balance in the same sense. The redraw with the slope legs (3ba25b1) set the tracks at a 0.6 um pitch in place of 0.8 um and the rows 33 columns long in place of 29, and each of the two couplings grew from 87.1 to 159.7 fF. Scaled back to 87.1 fF they give −67.2 dB/V, and 111f61c's deck with them scaled up to 159.7 fF gives −61.8 dB/V; the slope legs' own nets carry nothing. A vdd shield track on each side of vbn in every row would remove the loss: with the two couplings moved from vbn to vdd the deck reads −83.9, −80.3 and −86.4 dB/V at 1 kHz at tt, ss_cold and ff_hot (−62.2, −63.7 and −60.9 now). The seventeen tracks then fit between 1.8 and 10.2 um at a 0.525 um pitch, 0.265 um apart against Metal2's 0.21 um rule, so the shields cost no area. They raise every gate's Metal2 share alike and bring the drain tracks closer to one another, which is harmless: with those couplings and pg's to the drains 1.5 times larger the shielded deck reads −84.7 dB/V at 1 kHz. The shields are not drawn.

| run, tt | 1 kHz | 100 kHz |
|---|---|---|
| 111f61c, schematic | −71.0 | −31.1 |
| 111f61c, every block extracted | −66.5 | −26.6 |
| schematic | −71.3 | −31.3 |
| every block extracted | −62.2 | −22.7 |
| slope pins driven from a copy of vdd without ripple | −62.2 | −22.7 |
| every capacitance on the slope legs' pins, drains and switch nodes removed | −62.2 | −22.5 |
| every capacitance of the extracted array removed | −70.8 | −30.8 |
| every capacitance on vbn removed | −75.7 | −35.3 |
| vbn to drain_n and drain_base removed | −83.5 | −44.3 |
| vbn to drain_n and drain_base at 111f61c's 87.1 fF | −67.2 | −27.4 |
| 111f61c, vbn to drain_n and drain_base at 159.7 fF | −61.8 | −22.2 |
| schematic with vbn to drain_n and drain_base at 159.7 fF | −60.0 | −21.2 |
| the two couplings to vss in place of vbn | −62.2 | −23.0 |
| the two couplings to vdd in place of vbn, as shields | −83.9 | −45.6 |

Runs: `signoff sim benches/records.toml rejection --corner tt --samples 0` (with `--schematic` for the schematic) at 45322a9 and in a tree of 111f61c, and the extracted run's deck with the array's capacitances edited, run with ngspice; ss_cold and ff_hot the same way. On the schematic the two couplings cost 2 dB more than in the extract, where other capacitances offset part of the schematic's own path.

### Two-temperature procedure

The production procedure (`picoz/slope_trim.py`) reads the part at 90 C and at 27 C, both words nominal, 3.3 V and 1.6 V on the output. The chord of the two readings places the part among the fitted model cards of the three corners (`model/picoz_cards.lib`): between the two cards whose chords bracket it, their curves are blended in the share that gives the measured chord; beyond the outer cards, the nearest card's curve is tilted by the difference. Each card's curve moves with the word through its polynomials in x, and x comes from the design's table of units (50 plus the word), so the part's curve is known at every word, and the word is the one of least box TC over −40 to 100 C. The chord is never zeroed: the curve is bowed, and at the best word the 27 to 90 C chord still reads about +30 ppm/C at tt (R35). The part is then read at 27 C at its word, and the output code follows from that reading as in the one-point trim, because a word moves the output by 0.6 to 0.75 % and the gain polynomial predicts it only to the mismatch of the legs. A word at an end of the range with a predicted box TC over 50 ppm/C is out of reach (exit 3 of the command).

The command bench `two_temperature` (`picoz/two_temperature.py`) simulates the procedure on the transistors at each corner, with the committed cards, then sweeps the trimmed part over supply, temperature and compliance as the trimmed bench does. With every block extracted (`signoff sim signoff/picoz.toml two_temperature --corner tt,ss_cold,ff_hot --samples 0` at a7a397b):

| corner | 27 C and 90 C readings | part's curve | word, predicted box TC | 27 C at the word, against prediction | code | box TC after the trim | worst error over supply, temperature, compliance |
|---|---|---|---|---|---|---|---|
| tt | 1.95846, 1.96280 uA | +35.18 ppm/C, 0.998 tt + 0.002 ff_hot | 19, 28.70 ppm/C | −0.001 % | 13 | 28.77 ppm/C | +0.428 % (3.63 V, 1.0 V, −40 C) |
| ss_cold | 2.37463, 2.40910 uA | +230.41 ppm/C, 0.998 ss_cold + 0.002 tt | 5, 24.83 ppm/C | +0.002 % | 7 | 24.83 ppm/C | +0.794 % (3.63 V, 1.0 V, −40 C) |
| ff_hot | 1.62280, 1.60751 uA | −149.60 ppm/C, ff_hot tilted by −0.45 ppm/C | 38, 34.81 ppm/C | −0.001 % | 18 | 35.00 ppm/C | +0.895 % (3.63 V, 1.0 V, 100 C) |

The project rows slope_two_temperature_tc (at most 50 ppm/C) and slope_two_temperature_error (at most 2 %) are met at every corner. The error after the trim is half an output step at 27 C (+0.41 to +0.45 % at ss_cold and ff_hot) plus the bow of the trimmed curve, which lies above its 27 C value at both ends; with one-point trim alone the corners' worst errors were 1.8 % and more (trimmed_accuracy).

A one-insertion slope word, from the 27 C reading alone, was studied (`make record-slope-study`, `doc/records/slope_study.md`): the 27 C current tracks the process, so the cards' line of chord against current predicts a chord. Over the three corners, the ten crossings' model sections and 20 mismatch samples a corner on the schematic, the two-temperature word holds every part within 41.1 ppm/C, while the one-insertion word misses 50 ppm/C at three parts: rhigh opposed to rppd moves the current with no matching change of chord (160.9 and 139.2 ppm/C), and mismatch moves current and chord apart (ff_hot sample 2, 51.0 ppm/C). So no one-insertion word is offered.

Over mismatch, the procedure holds every part recorded. Through the model, 200 samples a corner (`make record-two-temperature` at 28535c4, `doc/records/two_temperature_model.md`) end within 32.31, 28.43 and 40.72 ppm/C at tt, ss_cold and ff_hot, and within 1.319 % over supply, temperature and compliance. With every block extracted, 20 parts a corner through the whole procedure (`make production-record TWO_POINT=1` at d862e9e) end within 40.46 ppm/C, at most 2.98 ppm/C above their predictions. ff_hot keeps the least margin, 9 ppm/C, because its best word leaves the most bow (slope_reach, 35.0 ppm/C).

## Supply rejection

The rejection record (code 12, 1 V of ripple on vdd) lost about 10 dB at every frequency from 1 kHz to 100 kHz between 4d03797 and 50fdb05: at 10 kHz the output moves 1.97 %/V against 0.58 %/V. The whole loss came with 53493e6, and almost all of it from the trim switches, which grew from 1 um by 0.5 um to 0.2 um by 10 um a unit. An on switch's channel sits between its units' drains and its cascode's source, and both follow vdd because pc hangs a diode drop below vdd, while its gate is held at vss (base switch) or at a low pin. The ripple therefore drives current through the switch's gate capacitance, and that current leaves the output. At code 12 the on switches hold 136 um² of gate (base 112, bits 2 and 3 24) against 34 um² before, a ratio of 4.0 or 12.0 dB, and the schematic lost 12.2 dB.

The tail's change from 4 to 6 um lowered the loop gain (unity-gain frequency 192 to 134 kHz at tt), but it moves the rejection by 0.1 dB. The loop and the MIM hold pg within 0.02 mV/V of vdd at 10 kHz, so the path through the mirror gates gives −68.5 dB/V there, 34 dB below the output stack's. The MIM's new shape (the same 5625 um²), the OTA's fingers, the split rppd and the route loads move it by 0.3 dB or less.

Commits, with the rejection bench of `benches/records.toml` copied into the older trees (dB/V, 20 log10 of |dI/I| per volt), and the loop bench at tt:

| commit | view | 1 kHz | 10 kHz | 100 kHz | loop gain at 10 Hz | unity-gain frequency |
|---|---|---|---|---|---|---|
| 4d03797 | schematic | −66.8 | −47.1 | −27.2 | 74.0 dB | 192 kHz |
| 4d03797 | core and array extracted (OTA and start-up not drawn) | −64.6 | −44.7 | −24.6 | 74.0 dB | 190 kHz |
| 53493e6 | schematic | −55.0 | −35.1 | −15.0 | not run | not run |
| 53493e6 | every block extracted | −54.2 | −34.2 | −14.6 | not run | not run |
| da178b8 | schematic | −54.8 | −34.9 | −14.9 | not run | not run |
| da178b8 | every block extracted | −54.0 | −34.1 | −14.4 | not run | not run |
| 50fdb05 | schematic | −54.8 | −34.9 | −14.9 | 73.6 dB | 134 kHz |
| 50fdb05 | every block extracted | −54.0 | −34.1 | −14.4 | 73.5 dB | 131 kHz |

Runs: `make views`, then `signoff sim benches/records.toml rejection --corner tt --samples 0` (with `--schematic` for the schematic) and `signoff sim signoff/picoz.toml loop --corner tt --samples 0`, in a worktree of each commit. da178b8 and 50fdb05 agree to 0.1 dB, so the commits between them were not run.

One change at a time on the schematic deck of 50fdb05 (the run deck of the schematic rejection run, edited and run with ngspice at tt):

| variant | 1 kHz | 10 kHz | 100 kHz | share of the 12.2 dB at 10 kHz | loop gain at 10 Hz, unity-gain frequency |
|---|---|---|---|---|---|
| 50fdb05 | −54.8 | −34.9 | −14.9 | | 73.6 dB, 134 kHz |
| trim switches of 4d03797 | −66.6 | −47.1 | −27.1 | 12.2 dB | 73.6 dB, 134 kHz |
| tail 1 um by 4 um | −54.7 | −34.8 | −14.8 | 0.1 dB | 74.0 dB, 195 kHz |
| MIM 75 um by 75 um | −54.8 | −34.9 | −14.9 | 0 | not run |
| OTA pair and load with the fingers of 4d03797 | −54.8 | −34.9 | −14.9 | 0 | not run |
| rppd in one piece | −54.8 | −34.9 | −14.9 | 0 | not run |
| top level of 4d03797 (fixed loads in place of the route loads) | −55.0 | −35.1 | −15.0 | 0.2 dB | not run |
| no route loads | −54.6 | −34.6 | −14.7 | −0.3 dB | not run |
| all six changes of 4d03797 | −66.8 | −47.1 | −27.2 | 12.2 dB | not run |
| on switches' gates rippled with vdd | −74.8 | −61.3 | −40.6 | | not run |
| ripple on the output legs alone (supply, pg, pc and high pins) | −54.7 | −34.7 | −14.7 | | not run |
| the rest: full run less the output legs' run, as phasors | −79.9 | −68.5 | −46.9 | | |

The last three rows are the mechanism: with the switch gates rippled the rejection improves by 26.4 dB at 10 kHz, 14.2 dB past 4d03797, and the output legs alone, with pg and pc following vdd exactly, give the full figure. With all six changes of 4d03797, which reproduce its schematic figures, the output legs alone gave −46.5 dB/V at 10 kHz against −47.1 in full, so the old switches already set its rejection.

The same changes on the extracted deck of 50fdb05, at the three corners (a switch's junction areas kept as extracted):

| variant | corner | 1 kHz | 10 kHz | 100 kHz |
|---|---|---|---|---|
| 50fdb05 | tt | −54.0 | −34.1 | −14.4 |
| 50fdb05 | ss_cold | −55.7 | −35.8 | −15.9 |
| 50fdb05 | ff_hot | −52.3 | −32.4 | −12.9 |
| 4d03797, core and array extracted | tt | −64.6 | −44.7 | −24.6 |
| 4d03797, core and array extracted | ss_cold | −66.0 | −46.1 | −25.9 |
| 4d03797, core and array extracted | ff_hot | −63.3 | −43.5 | −23.7 |
| trim switches of 4d03797 | tt | −65.4 | −45.7 | −25.9 |
| trim switches of 4d03797 | ss_cold | −66.6 | −46.8 | −26.8 |
| trim switches of 4d03797 | ff_hot | −64.4 | −44.9 | −25.5 |
| base switch 1.12 um by 1 um | tt | −65.7 | −46.4 | −26.5 |
| base switch 1.12 um by 1 um | ss_cold | −66.9 | −47.5 | −27.4 |
| base switch 1.12 um by 1 um | ff_hot | −65.0 | −45.7 | −26.1 |

Extracted, the old switches alone win back 11.6 dB of the 10.6 dB lost at 10 kHz at tt, and the other changes together gain 1.0 dB.

The base switch is always on, so it needs the long gate of the bit switches only for an equal drop, which W/L sets. At 1.12 um by 1 um (W/L 1.12, as now) it holds 1.1 um² of gate in place of 112 um², and the rejection at code 12 is 0.48 %/V at 10 kHz and 4.7 %/V at 100 kHz at tt, better than at 4d03797. The code 12 current moves by 0.001 % or less at the three corners, the loop keeps 78.3, 72.0 and 82.8 degrees of phase margin at tt, ss_cold and ff_hot (as now), and start-up settles in 12.2, 11.5 and 9.2 us (13.2, 11.5 and 10.1 us now). Runs: the extracted rejection, loop and start-up decks of 50fdb05 with that device edited, the start-up figures from `picoz.startup_post --ramp-end 10e-6` on each. Today every on unit brings 2 um² of switch gate with it, so the relative figure does not depend on the code: −34.0 dB/V at 10 kHz at codes 0 and 31 at tt, extracted (`signoff sim benches/records.toml rejection --corner tt --samples 0 --at code=0,31`). With the short base switch only the bit switches follow the current, and the figure worsens with the code:

| code | 50fdb05, 10 kHz | short base switch, 10 kHz | short base switch, 100 kHz | trim switches of 4d03797, 10 kHz |
|---|---|---|---|---|
| 0 | −34.0 | −55.1 (0.18 %/V) | −34.1 | −45.4 |
| 12 | −34.1 | −46.4 (0.48 %/V) | −26.5 | −45.7 |
| 31 | −34.0 | −41.8 (0.81 %/V) | −22.5 | −46.0 |

Runs: the extracted rejection decks of those runs at tt, with the switches edited. At the top codes the short base switch falls 4 dB short of 4d03797's switches, and the bit switches need their long gates against leakage (Trim pins, above). The drop's match between the base and bit legs rests on W/L alone, which costs little: at 1.6 uA through W/L 1.12 the drop is tens of mV, and a unit in saturation moves by about 1e-4 of its current for 10 % of it.

The base switch is now 1.12 um by 1 um (3966f0d), drawn by the same layout script in the place of the long one, and picoz_array and the macro pass drc, lvs and pex with it. The rejection record at 111f61c, every block extracted, reads −66.5, −67.4 and −65.8 dB/V at 1 kHz and −26.6, −27.5 and −26.2 dB/V at 100 kHz at tt, ss_cold and ff_hot, against −54.1, −55.8 and −52.4 and −14.4, −15.9 and −12.9 at ab70815, and the output no longer amplifies ripple at 10 MHz (−0.5 dB/V at tt against +17.2). The model cards were refitted at 3966f0d, and their supply slope at tt fell from 0.0062 to 0.0054 %/V.

## Output noise

The noise record at a918e48, before the slope legs, read 1.165 nA rms from 0.1 Hz to 1 MHz at tt, its density rising to about 1.2 pA/sqrt(Hz) at 1 MHz. Run again at 5736100 (`make record-noise`, every block extracted), it reads 0.934 nA rms, the density falling to 0.82 pA/sqrt(Hz) at 1 MHz, while the densities up to 100 kHz and the 10 Hz to 100 kHz integral (0.403 against 0.409 nA rms) agree within 4 %. The whole-band figure is set by the top decade, so the datasheet takes the new record.

## Layout

Five cells are drawn with the kit's PCells. `layout/picoz_layout.py` draws picoz_core and picoz_array, `layout/picoz_blocks.py` picoz_ota and picoz_startup, and `layout/picoz_macro.py` the top cell picoz with its LEF (`make layout`). The scripts read device sizes from the netlists and refuse a netlist whose devices differ from what they draw.

picoz_array holds the 278 mirror, slope and trim units (3 um by 10 um) in a 31 by 9 grid inside a ring of dummies, with an n-well tie strip under every row and a Metal2 track for each of its 16 nets over it. Every leg is placed in point-symmetric pairs. The grid has one centre and two legs of one unit, so bit 0 of the trim takes the centre, bit 0 of the slope (slope0) the place right of it and a dummy the place left of it: slope0's centroid lies 4 um off. Switches, cascodes and the pc diode are below the grid in the same n-well, in two bands: the core and trim legs, then the six slope legs, whose buses pass the first band in its free columns and whose cascodes join vn on the second band's output line. Each band is as tall as its tallest switch and cascode fingers. The two NMOS sit in a substrate tie ring. The compensation MIM (112.5 um by 50 um, 8.4 pF) lies above the grid's tie ring, so no leg has a plate over its channels, and every drain stub runs to one depth whatever its track.

Metal over a gate shifts its threshold and mobility, which neither LVS nor extraction sees. The layout script therefore measures, on the drawn shapes, each leg's gate-area centroid and the share of its gate area under each layer, prints the table below and stops when a leg's centroid is more than 0.05 um from the grid centre (slope0's from the place right of it) or when the shares of MIM, Metal5, TopMetal1 or Metal1 differ by more than 1 % of gate area between legs. `tests/test_layout_matching.py` draws cases that it must refuse.

| leg | units | centroid dx, dy (um) | MIM, Metal5, TopMetal1 | Metal1 | Metal2 | Metal3, Metal4 |
|---|---|---|---|---|---|---|
| resistor, ztc | 68, 50 | 0.000, 0.000 | 0 % | 7.53 % | 41.60 % | 0 % |
| slope5 to slope1 | 32, 16, 8, 4, 2 | 0.000, 0.000 | 0 % | 7.53 % | 41.60 % | 0 % |
| slope0 | 1 | +4.000, 0.000 | 0 % | 7.53 % | 41.60 % | 0 % |
| bias | 10 | 0.000, 0.000 | 0 % | 7.53 % | 41.60 % | 0 % |
| base | 56 | 0.000, 0.000 | 0 % | 7.53 % | 41.60 % | 0 % |
| bit4 to bit0 | 16, 8, 4, 2, 1 | 0.000, 0.000 | 0 % | 7.53 % | 41.60 % | 0 % |

With the MIM over the grid's centre the shares had been 15.5 to 100 % from leg to leg, and the Metal1 stubs 2 to 7.5 %.

picoz_core has one row with the vn capacitor, the ZTC pair between two end dummies (1 um gates, off, on vss) and rhigh, under the rppd. rppd is five serpentines of five segments in series, every other one mirrored, so the extracted netlist spreads the resistor's own capacitance along it, with a dummy strip 1 um above and below the stack. rppd's vss end runs down the left side and along the bottom on Metal3 to rhigh's vss end, which is the one return point of both resistors into the tie ring.

The OTA's input pair is one row of ten gates on the tail (dummy, inp, inp, inn, inn, inn, inn, inp, inp, dummy), two halves of two fingers each with their sources at the row ends, and the load mirror is drawn the same way in its n-well. The start-up has its pull-up stack in one n-well and the sense and injector NMOS in a substrate ring.

The top cell places the array on top, the OTA and start-up in a band under it and the core at the bottom, mirrored so that vr and vn face the OTA. Signals are routed on Metal3 and Metal4 outside the blocks, vss and vdd are Metal5 combs, and the vss teeth over the rppd (strips of at most 12 um) are its shield. The pins iout, trim_n4 to trim_n0 and slope_n5 to slope_n0 are Metal3 on the right edge, in order and 1.6 um apart, within the 22 um band between the block row and the array. Fill is kept out of the core and the unit grid with GatPoly.nofill and NoMetFiller markers.

| cell | size | area | drc, lvs, pex | worst N+ to tie |
|---|---|---|---|---|
| picoz_core | 119.02 by 50.35 um | 5993 um2 | pass | 11.78 um |
| picoz_array | 139.64 by 224.80 um | 31391 um2 | pass | 3.60 um |
| picoz_ota | 37.44 by 22.39 um | 838 um2 | pass | 6.01 um |
| picoz_startup | 26.22 by 19.08 um | 500 um2 | pass | 4.45 um |
| picoz | 155.64 by 331.54 um | 51601 um2 | pass, and lef | 11.78 um |

Sizes, areas and the drc, lvs, pex and lef results are from the CI run of a52c3e5, those of picoz_array and picoz from their sign-off runs with the slope legs, and the tie distances from `make rules`.

![picoz layout](picoz_layout.png)

The routes between the blocks are loads in the top netlist that `signoff/picoz.toml` simulates (`circuits/picoz_routes.spice`, written by `layout/route_loads.py`): each net's capacitance in the extracted macro less what the blocks' own extractions carry, 25.4 fF on vr, 19.0 fF on vn, 12.0 fF on pg and 20.2 fF on vbn. Magic puts the rppd body on a net of its own, so the shield's load on it is counted by hand: 2639 um2 of Metal5 over the five pieces with the kit's Metal5-to-poly area and fringe values give 55.8 fF (61.8 fF at high capacitance). Lumped on vr it takes the phase margin at ss_cold from 71.96 to 67.74 degrees, which is pessimistic because the load really spreads along the resistor.

## Crossings

`make crossings` runs the shortest benches once at the corners that the specification's ranges allow beyond the three locked ones (`benches/crossings.toml`). Run on 2026-12-25 at 54df514 with all four blocks extracted, on 3 cores. The trim figure is the untrimmed current at 27 C and 3.3 V.

| case | process, resistors, temperature, supply | function | trim at 27 C | phase margin | settle | supply current |
|---|---|---|---|---|---|---|
| ss_cold_high_supply | ss, bcs, −40 C, 3.63 V | 2.3585 uA | 2.3753 uA | 72.0 deg | 11.2 us | 9.65 uA |
| ff_hot_low_supply | ff, wcs, 100 C, 2.97 V | 1.6049 uA | 1.6236 uA | 82.8 deg | 9.3 us | 6.35 uA |
| ff_cold | ff, wcs, −40 C, 3.63 V | 1.6477 uA | 1.6236 uA | 74.1 deg | 14.7 us | 7.25 uA |
| ss_hot | ss, bcs, 100 C, 2.97 V | **2.4150 uA** | 2.3753 uA | 81.2 deg | 5.0 us | 9.21 uA |
| ss_high_resistance | ss, wcs, 27 C, 3.3 V | 1.8648 uA | 1.8655 uA | 77.7 deg | 15.7 us | 7.47 uA |
| ff_low_resistance | ff, bcs, 27 C, 3.3 V | 2.0684 uA | 2.0693 uA | 79.1 deg | 10.6 us | 8.33 uA |
| ss_cold_high_resistance | ss, wcs, −40 C, 2.97 V | 1.8813 uA | 1.8655 uA | 72.0 deg | 15.3 us | 7.52 uA |
| ff_hot_low_resistance | ff, bcs, 100 C, 3.63 V | 2.0857 uA | 2.0693 uA | 82.5 deg | 4.4 us | 8.38 uA |
| ss_cold_rhigh_opposed | ss, rppd bcs, rhigh 1700 ohm/sq, −40 C, 2.97 V | **2.5155 uA** | **2.5144 uA** (25.7 %) | 72.0 deg | 11.0 us | 9.82 uA |
| ff_hot_rhigh_opposed | ff, rppd wcs, rhigh 1020 ohm/sq, 100 C, 3.63 V | **1.5436 uA** | **1.5530 uA** (22.3 %) | 82.7 deg | 11.0 us | 6.42 uA |

A 1 ms supply ramp starts the macro at ss_cold and ff_hot, settled by the end of the ramp (2.3584 and 1.6049 uA). trim_n4 at 0.5 of vdd switches its leg on (1.9825 uA at ff_hot against 1.6049 at the nominal code, 2.419 uA at tt), and at 0.75 of vdd about half on (1.9194 and 2.0838 uA), since the longer switches turn on at about vdd − 0.9 V. Both levels are outside the port table's pin levels, which is why a pin must never be left open or driven from a lower domain.

Three cases miss a row's limit, in bold. ss_hot reads 2.4150 uA against the 2.40 uA of function_corners. Between ss_hot and ff_hot the current spans a ratio of 1.505, more than the 1.5 of the window, so no centring holds both, and every variant of the core study missed this pair. The two rhigh-opposed cases miss by 5.7 and 2.3 % (R17 in `doc/design_review.rst`). All three are listed in `signoff/pending`. Start-up and loop hold at every crossing. The effbee6 run, with only the core and the array drawn, read 2.4106, 2.5111 and 1.5409 uA for the same three.

## Model

`model/picoz.va` is the output current as a product: a cubic in temperature about 27 C, a supply slope, the weights of the base leg and the five bit legs relative to code 12, an output slope, a headroom fade, and a fade to zero below 2.97 V. The supply current is the output plus a bias with a quadratic in temperature and a supply slope that changes with temperature, fading the same way, and a diode from iout to vdd stands for the output's drain junctions. The model bench fits it at each corner from block runs on the transistors, then compares the compiled model with the transistors at conditions the fit did not use: codes 0, 15, 16, 31 and the production code, −37.5 to 97.5 C half way between the fit's points, 3.135 and 3.465 V, and 1.05 and 2.15 V on the output. From `make model-cards` at ab70815, every block extracted:

| corner | current_nominal | tc1, ppm/C | error_pct | supply_error_pct | prediction_error_pct | production code |
|---|---|---|---|---|---|---|
| tt | 1.95838 uA | 5.4 | 0.0045 | 0.085 | 0.00028 | 13 |
| ss_cold | 2.37456 uA | 188.5 | 0.0037 | 0.079 | 0.00026 | 1 |
| ff_hot | 1.62272 uA | −168.0 | 0.0069 | 0.089 | 0.00031 | 28 |

Scored on the fit's own grid, the first model read 0.0054 to 0.0128 %; scored between the grid's points it reads 0.0037 to 0.0069 % (ab70815). The supply current agrees within 0.09 %. Below 1 V of supply with the load node up, the transistors conduct back through the output stack's channels (5.6 to 9.1 uA near 0.4 V), which the diode cannot describe, so low_supply_error_pct reads 254 to 419 % and the limit is listed in `signoff/pending`. The diode is fitted at 27 C and scaled as a silicon junction, and reverse_error_pct (6.5 to 7 % over −40 to 100 C) is that scaling.

The pins switch half on at 2.39 V at tt, 3.3 V with the 0.2 um by 10 um switch units (a sweep of trim_n4 with every block extracted), so the model's pin_offset is 0.905 V and its width 0.156 V.

The project row trim_prediction holds the production procedure's weight table to the fitted weights within 1 %, the bound of model_agreement. The planted fault trim_pins_swapped wires bits 0 and 1 to each other's pins: the model follows it, and the prediction figure reads 1.754 % at every corner (a patched copy of the tree, `make layout`, then the model bench at the three corners).

The slope word enters the model as x, the ZTC leg's units against word 18 over 68, through the fitted units of each slope bit and cubics in x of the current at 27 C, of each temperature coefficient, and of the bias current's value at 27 C and its tc (`fit_slope_words`). The bench fits them from a temperature sweep at every word, −40 to 100 C in 10 C steps at code 12, 3.3 V and 1.6 V, in a deck of its own with KLU. The two-temperature procedure then reads the part at 27 C (the code sweep's code 12 point, since 27 C is not on the 5 C grid from −40 C) and at 90 C (the 3.3 V sweep), picks its word against the part's own card, and the output code from the predicted 27 C current at that word; the bench compares the model there, and at words 0, 31, 32 and 63 at code 12, besides the codes at word 18. From `make model-cards` at c4d90aa, every block extracted:

| corner | fitted slope units, bits 0 to 5 | procedure's word, code | error_pct (worst word) | error_pct at word 18 | slope_prediction_units | supply current, word 18 / other words |
|---|---|---|---|---|---|---|
| tt | 0.9996, 2.0006, 3.9997, 7.9995, 15.9993, 32.0013 | 19, 13 | 0.0208 (word 0) | 0.0049 | 0.0021 | 0.084 / 0.69 % |
| ss_cold | 0.9996, 2.0006, 3.9997, 7.9995, 15.9993, 32.0014 | 5, 7 | 0.0187 (word 0) | 0.0039 | 0.0021 | 0.079 / 0.66 % |
| ff_hot | 0.9996, 2.0006, 3.9997, 7.9995, 15.9993, 32.0013 | 38, 18 | 0.0290 (word 0) | 0.0112 | 0.0020 | 0.088 / 0.74 % |

The procedure's words are the slope bench's best words (19, 5 and 38), and its predicted box TCs (28.72, 24.87 and 34.81 ppm/C) lie near slope_reach's figures on the transistors (28.72, 24.82 and 35.02). The chord of the two readings lies 0.45 ppm/C under the fitted card's at every corner, mostly because the 27 C reading of the code sweep lies 2e-5 above the cubic's value there. The bias current first had no term in x, and the model's supply current was 30.7 % off at word 63 and 13.6 and 15.0 % at the words that ss_cold and ff_hot trim to, because the ZTC leg's current grows with the word; its scale and tc in x, fitted from the supply current of the same word runs, bring it within 0.74 %. The project row slope_prediction holds the design's table of units, from which the procedure takes x, to the fitted units within half a unit. The planted fault slope_pins_swapped wires the switches of slope bits 0 and 1 to each other's pins: the fitted units trade places (1.9994 and 1.0008 at tt), and the figure reads 2.0008 units against 0.0021, since counted from word 18, where the faulty leg holds 17 units, a word with bit 0 set and bit 1 clear lies two units off (a patched copy, `make layout`, the model bench at tt).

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
| The output moved 10.4 % at ff_hot with the trim pins at vdd − 0.3 V and 0.3 V | The 1 um by 0.5 um switches leak in weak inversion with 0.3 V of source-gate voltage at 100 C | Switches of 0.2 um by 10 um a unit, 0.056 % (Trim pins, above) |
| The pins bench stopped on its operating point at tt | The pins followed the drive's B-sources, and the operating point did not converge with them | Plain sources from the code parameter |
| zero_state stopped at "trouble with node trim_n4" as a sweep from 0 V | Below 1.6 V of supply the DC compliance node drives the output junction | The sweep runs from 1.0 V with the compliance node at 1.0 V, up to 3.63 V and back to 2.97 V, and only its first point takes gmin stepping |
| LVS of the array failed after the switches grew | The base switch's drain end lay beyond its cascode's source bar | The cascode's source bar reaches the switch's drain column |
| M1.d and M1.b at bit 0 of the array | A 0.3 um switch finger left a drain pad of 0.084 um2, and the bit 0 bus sat 0.07 um from a source column | Narrow fingers get a wider pad, and the bus moved one column |
| LVS of the core lost rhigh | The ZTC source wire to rhigh crossed the right end dummy's vss columns on Metal1 | That wire on Metal2 |
| Sal.e and Rppd.a at the ends of the rppd dummy strips | A strip at the segment pitch merged its implant and salicide-block layers with the serpentine's bends | The strips 1 um from the stack |
| LVS of the OTA counted 4 NMOS and 3 PMOS against 3 and 2 | End dummies shared a drain column, and signoff drops only dummies with drain, gate and source on one net | Four fingers a device as two halves of two, sources at the row ends, dummies on tail and vdd |
| NW.e1 and TGO.a at the OTA's n-well ties | The n-well and thick oxide reached only 0.24 um past the ntap1 strip | 0.7 um past it |
| M1.d in the start-up | The pull-up rows' middle columns join nothing, and the PCell's Metal1 there is 0.16 by 0.3 um | Metal1 drawn 0.15 um past the diffusion |
| startup_settle voided on the drawn start-up | The deck probed the pull-up by its schematic device name, which the extracted netlist renumbers | No device probe in the start-up bench |
| The macro's LVS lost the core's rppd and rhigh and the array's unit merge | Magic reads Activ.nofill (1/23) as an active obstruction | GatPoly.nofill, which keeps active and poly fill out too, since a fill tile needs both |
| The macro's extracted capacitance fell from 3012 to 2023 fF | Magic reads Metal*.nofill as obstructions that replace the metal | NoMetFiller (160/0), which every metal filler of the kit honours |
| M3.b at an off-grid pin of the macro | A via pad at the pin and the pad at the next grid point stood 0.05 um proud of a 0.3 um bar | The bar along the grid line is as wide as a pad |
| The LEF's cover check failed | The pin net's metal next to each edge pin was neither PIN nor OBS | The obstructions are the drawn metal less the pin shapes only |
| model_agreement could not move for a real change of the macro | It was scored on the fit's own temperatures, supplies and compliance ends | Scored at codes 0, 15, 16, 31 and the production code, −37.5 to 97.5 C, 3.135 and 3.465 V, 1.05 and 2.15 V |
| The model's supply current was 3.5 % off over supply and drew 5.43 uA from a supply at 0 V | The bias had no supply term and no region below 2.97 V | Bias quadratic in temperature, a supply slope that changes with temperature, and fitted fades below 2.97 V; supply_error_pct 0.08 % |
| The model sourced nothing back while the load node was up and vdd at 0 V (transistors 78 uA at 1.6 V) | No output drain junction | A diode from iout to vdd fitted at vdd = 0 on points of 10 uA or more (3.2e-13 A, emission 1.64 at tt); 76.6 uA in a ramp |
| The model sinks 0.5 uA where the transistors sink 5.6 to 9.1 uA, with the supply near 0.4 V and the load node near 1 V | The output stack's channels conduct in reverse while their gates sit near vss | Left out, stated in the model's header and listed in `signoff/pending` |
| The model's pin threshold was out of date after the longer switches | The 0.56 V offset was measured on 1 um by 0.5 um switches | A sweep of trim_n4 at tt, 27 C, 3.3 V, every block extracted: half on at 2.39 V, pin_offset 0.905 V, pin_width 0.156 V |
| A reading typed in amps (2.0) was called out of reach (exit 3) | The plausible window was checked on the trim-code path | The window is checked on input, exit 2 with its own message |
| 2.4505e-6 was refused while the printed reach ended at 2.4505 uA | The reach was printed to four decimals, and its true end is 2.4504505 uA | Ends printed to 1 pA and rounded inwards, 1.554286 to 2.450450 uA |
| The predicted error was the rounding alone | Leg mismatch (up to 0.162 % in the 60-part record) and the spread over conditions were left out | A band of ±0.25 % and a range from the model cards over −40 to 100 C, 2.97 to 3.63 V and 1.0 to 2.2 V |
| The production record named a machine path as its view, with no date or layout commit | The writer printed the resolved path and the tree's commit only | The view relative to the repository, the date, and LAYOUT_COMMIT with CELLS |
| The crossings and records stopped on "view not understood" | With every listed cell drawn, signoff closes with "Configured netlists", which the parser did not know, and an extracted run's missed row reads "missed:" | `picoz.runs` reads both |
| The trim bench fell back to gmin stepping at 27 of its 32 codes, 47 to 75 s a run and 120 of the 160 CPU minutes of `make check` | A bit that turns on with iout free swings iout in the first Newton steps; rshunt at 1 TOhm also loaded pg through every unit's internal gate node | iout held by 1 Ohm while the code steps and read released, codes from 31 down, rshunt 100 TOhm in that bench; 11 s a run (Simulation time) |
| Every DC figure read about 0.04 % above the transient benches | rshunt at 1 TOhm on the 233 units' internal gate nodes drew 0.6 nA out of pg, 0.4 mV at the OTA input | rshunt 10 TOhm in the DC benches (0.004 %) |
| The model bench's operating point at ss_cold with the supply at 0 V fell back to a transient one | rshunt at 100 TOhm leaves the nodes of an unpowered macro too loosely tied | 10 TOhm for every DC bench but trim, whose supply never leaves the corner's |
| Three-gate units ran every bench 10 to 50 times longer, and the function bench stopped on the schematic | The kit's PSP103 has no Newton limiting, so a leg of series gates needs hundreds of iterations when it turns on or off, and Sparse 1.3 fills the array's matrix (223295 fill-ins against 703 with one-gate units) | Not adopted; the candidate is kept at d97787e (Matching) |
| Supply rejection at 10 kHz fell from 0.58 to 1.97 %/V | The trim switches of 53493e6 hold four times the gate area, and vdd ripple drives current through it into the output | The base switch on a 1 um gate at the same W/L (3966f0d); −66.5 dB/V at 1 kHz at tt against −54.1 (Supply rejection) |
| With the candidate's OTA load on today's units, every DC sweep settled at 62 to 101 uA | The 1.6 um by 8.4 um load (W/L 0.19) matches the three-gate bias leg, but today's ten-unit leg has W/L 3 and sets a tail in the high-current state that the load cannot carry | Not adopted; the load's W/L goes with the units (Matching) |
| The slope word of five bits did not reach ff_hot's best count, and one ff_hot sample read 51.1 ppm/C at its top word | The corners' best counts (55 and 88 units) span 33 steps and mismatch moves each by one or two; five bits of one unit give 31 | A sixth bit of 32 units over a fixed part of 50, nominal word 18 (Temperature-slope trim) |
| The pins bench read 0.098 % at ff_hot against 0.1 % with the slope word at 0 | Every off slope switch leaks into vn with its pin at vdd − 0.3 V | Slope switches at half the trim switches' W/L a unit; 0.075 % |
| Supply rejection at 1 kHz fell from −66.5 to −61.1 dB/V with the slope legs | On the schematic, 3 dB of it was the on slope switches' gate area between two nodes that follow vdd; extracted, the other 4 dB was the vbn track's coupling to the drain_n and drain_base tracks, which the redraw's closer tracks nearly doubled | The slope switches under their cascodes; −62.2 dB/V extracted. vdd shields on both sides of vbn would give about −84 dB/V, not drawn (Temperature-slope trim) |
| The slope bench took about 400 s a corner in CI, and a temperature sweep at every word in the model bench would have doubled it | Every DC sweep's first point falls back to dynamic gmin stepping (128 a corner: a sweep and a 27 C point at each word) | The 27 C current read from the sweep's cubic through 10 to 40 C (within 1.8e-7 of a run at 27 C), and KLU in the slope decks: 136 s at tt |
| The model's supply current was 30.7 % off at slope word 63, and 13.6 and 15.0 % at the words ss_cold and ff_hot trim to | The bias current was fitted at word 18 only, while the ZTC leg's current grows with the word | The bias current's scale and tc as cubics in x, fitted from the supply current of the slope word runs: within 0.74 % (Model) |
| A fault build stopped in CI because the kit's via_stack_code_pre.py was missing from the temporary folder | The kit's PCell library writes each preprocessed module under one fixed name in the temporary folder and removes it, so the layout runs of the fault builds in parallel raced on it: 4 of 20 imports of the library, four at a time, failed | Each import of the library takes a temporary folder of its own (`layout/picoz_layout.py`): 48 of 48 imports, six at a time, and every GDS and the LEF byte for byte as before |
| TV1.c at one place in picoz_array and the same place in the macro | The TopVia1 to the MIM's top plate sat on its via stack's 0.40 um Metal5 pad, 0.01 um short of it on each side; the kit's enclosure rule measures only via edges inside the metal, so its deck passed it | A 0.62 um Metal5 pad under the TopVia1, 0.10 um around it, and `make rules` checks every via wholly inside the two metals it joins |

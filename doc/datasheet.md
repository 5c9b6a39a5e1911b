# PICOZ datasheet

PICOZ is a trimmed 2.00 uA current reference, a hard macro for the 3.3 V analog domain of IHP SG13G2. A diode-connected pair of sg13_hv_nmos sits just above its zero-temperature-coefficient point, where its gate-source voltage rises with temperature at the rate of the rppd resistor beside it. A five-transistor OTA holds the resistor voltage at that gate-source voltage, a cascoded PMOS mirror closes the loop, and a 5-bit binary-weighted PMOS array of 56 + code units out of the core's 68 sets the output. One measurement at 27 C and 3.3 V picks the code, after which the output stays within a few percent of 2.00 uA over supply, temperature and compliance. Every block is drawn, and the macro is one cell, `picoz`, 155.64 by 331.54 um, with its LEF.

## Ports

| port | direction | layer and place | description |
|---|---|---|---|
| vdd | supply | Metal5 strap on the right, x 150.64 to 154.64 um, full height | 2.97 to 3.63 V |
| vss | ground | Metal5 strap on the left, x 1 to 5 um, full height | substrate tie |
| iout | output | Metal3, right edge, y 84.80 um | sourced current, 2.00 uA after trim, into a node at 1.0 to 2.2 V |
| trim_n4 .. trim_n0 | input | Metal3, right edge, y 86.40 to 92.80 um, 1.6 um apart in that order | trim word, active low: a pin at vss turns its leg on, so the code is the inverted pin word. Highs at least vdd − 0.3 V, lows at most 0.3 V, never open |
| slope_n5 .. slope_n0 | input | Metal3, right edge, y 94.40 to 102.40 um, 1.6 um apart in that order | slope word, active low like the trim word, each bit switching 1 to 32 units into the ZTC leg. Levels as for trim_n |

Pin shapes are 1.0 by 0.3 um on the cell edge. The LEF (`build/lef/picoz.lef`, written by `make layout`) gives each trim and slope pin's gate area for the chip's antenna check: 32, 16, 8, 4 and 3 um2 for trim_n4 to trim_n0, and 32, 16, 8, 4, 3 and 3 um2 for slope_n5 to slope_n0. Everything else in the cell is an obstruction on the metal that draws it.

![PICOZ layout, 155.64 by 331.54 um](picoz_layout.png)

The array with its compensation MIM is at the top, the OTA and start-up in the band below it, and the core at the bottom, under vss shield strips on Metal5.

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 2.97 to 3.63 V |
| temperature | −40 to 100 C |
| output node | 1.0 to 2.2 V, through a real source (benches: 10 kOhm and 2 pF) |
| supply ramp | 10 us in the binding start-up row; 1 us to 10 ms recorded |
| trim | one measurement at code 12 (pins 10011), 27 C, 3.3 V, output at 1.6 V |

## Absolute maximum ratings

| quantity | minimum | maximum | note |
|---|---|---|---|
| vdd to vss | −0.3 V | 3.63 V | the highest supply simulated; the kit's process specification (SG13G2 Process Specification, sections HV-NMOS and HV-PMOS) states 3.3 V as the hv gates' maximum at 27 C and a drain breakdown of 5.3 V or more, and every gate of the macro can see the whole supply |
| trim pins | −0.3 V | vdd + 0.3 V | gate inputs only, with no protection inside the macro |
| iout | −0.3 V | vdd + 0.3 V | the output's p+ drains sit in the vdd n-well and conduct to vdd above it |
| temperature | −40 C | 100 C | the range simulated |

## Electrical characteristics

From `signoff run` in the CI run of 1f845a7 on a clean clone (the same figures as in the CI run of 3295c5e), with the slope word at its nominal 18, with all four blocks extracted from their layouts and the routes between them as loads taken from the macro's extraction. Corners: tt (27 C, 3.3 V), ss_cold (ss MOS, rppd bcs, −40 C, 2.97 V) and ff_hot (ff MOS, rppd wcs, 100 C, 3.63 V); the crossings column is the widest value of `make crossings` (54df514), which runs ten more pairings of process, resistor corner, temperature and supply.

| quantity | conditions | minimum | typical | maximum | crossings |
|---|---|---|---|---|---|
| output current, untrimmed | code 12, corner's temperature and supply, 1.6 V | 1.6050 uA (ff_hot, without mismatch) | 1.9584 uA | 2.3584 uA (ss_cold) | 1.5436 to 2.5155 uA (rhigh opposed); 1.6049 to 2.4150 uA otherwise |
| output current after one-point trim | −40 to 100 C, 2.97 to 3.63 V, 1.0 to 2.2 V | | 2.00 uA | | |
| error after one-point trim | as above | | 0.64 % (tt) | 1.78 % (ff_hot) | |
| temperature coefficient, box method | 3.3 V, −40 to 100 C | | 32.9 ppm/C (tt) | 187.9 ppm/C (ff_hot) | |
| trim step | 27 C, 3.3 V | | 1.79 % | 1.79 % | |
| trim reach below and above 2.00 uA | 27 C, 3.3 V | 21.43 % | | | |
| supply current, output included | code 0 / 12 / 31 | 5.91 / 6.19 / 6.64 uA (ff_hot) | 6.98 / 7.32 / 7.87 uA | 8.17 / 8.59 / 9.25 uA (ss_cold) | 6.35 to 9.82 uA at code 12 |
| settling after a 10 us supply ramp, to 1 % | code 12, load node ramped with vdd | 7.34 us (ff_hot) | 9.18 us (tt) | 11.26 us (ss_cold) | 4.4 to 15.7 us (at 54df514) |
| loop phase margin | | 74.15 deg (ss_cold) | 79.57 deg | 83.36 deg (ff_hot) | 72.0 to 82.8 deg (at 54df514) |
| loop unity-gain frequency | | 63 kHz (ff_hot) | 112 kHz | 193 kHz (ss_cold) | |
| local mismatch, sigma/mean of the untrimmed current | tt, 50 samples | | 0.41 % | | |
| output change at pin levels vdd − 0.3 V and 0.3 V against the rails | codes 0, 12, 31 at slope word 18, slope words 0 and 63 at code 12 | | 0.047 % (ff_hot, code 12) | 0.075 % (ff_hot, code 0) | |
| supply rejection, dI/I per volt | DC / 1 kHz / 100 kHz / 10 MHz | | −84.7 / −62.2 / −22.7 / +0.3 dB | −81.6 dB (ss_cold) / −60.9 / −22.4 / +0.8 dB (ff_hot) | |
| output noise, integrated | tt, 0.1 Hz to 1 MHz / 10 Hz to 100 kHz | | 0.934 / 0.403 nA rms | | |
| output noise density | tt, 1 Hz / 1 kHz / 100 kHz | | 34.0 / 1.49 / 1.17 pA/sqrt(Hz) | | |

Supply current over codes is from `signoff sim signoff/picoz.toml supply --corner tt,ss_cold,ff_hot --at code=0,12,31` at 129eccc. Supply rejection is from `make record-rejection` (`doc/records/rejection.md`, 318f649) and noise from `make record-noise` (`noise.md`, 5736100). In the noise record the rppd's own noise is 1.0008 times 4kT/R, and it is under 3 % of the output's noise power in the loop.

## Rows of the specification

Rows of the specification and the project's own, from the same CI run, all with the four blocks extracted. Records are from the make targets named, each at the commit given.

| figure | value | limit | run |
|---|---|---|---|
| output current, untrimmed, typical (function_typical) | 1.958 uA | 1.90 to 2.10 uA | CI, tt |
| output current, untrimmed, corners (function_corners) | 1.605 uA at ff_hot to 2.358 uA at ss_cold | 1.60 to 2.40 uA | CI |
| the same, whole macro extracted from its top cell (macro_function) | 1.605 to 2.358 uA | 1.60 to 2.40 uA | CI, `signoff/picoz_macro.toml` |
| error after one-point trim over supply, temperature and compliance (trimmed_accuracy) | 1.78 % at ff_hot (1.23 % at ss_cold, 0.64 % at tt) | at most 5 % | CI |
| the same, 200 mismatch samples at each corner | 2.699 % worst (ss_cold), 600 of 600 inside ±5 % | at most 5 % | `make record-trimmed`, 4463d16, model |
| temperature coefficient, box method, 3.3 V (tempco) | 33, 170 and 188 ppm/C at tt, ss_cold, ff_hot | at most 200 ppm/C | CI |
| the same, picoz_core's own configuration (core_tempco) | 187.81 ppm/C at most | at most 200 ppm/C | CI, `signoff/picoz_core.toml` |
| temperature coefficient at tt (tempco_typical, stretch) | 32.9 ppm/C | at most 100 ppm/C | CI |
| share of 50 samples below 150 ppm/C (tempco_mismatch, stretch) | 1.00 | at least 0.9 | CI |
| trim reach below and above 2.00 uA (trim_reach_low, trim_reach_high) | 21.84 % and 21.43 % | at least 20 % | CI |
| largest trim step (trim_step) | 1.786 % | at most 2 % | CI |
| the same, picoz_array's own configuration (array_trim_step) | 1.7860 % | at most 2 % | CI, `signoff/picoz_array.toml` |
| untrimmed error (trim_untrimmed) | 18.87 % at ff_hot | at most 20 % | CI |
| untrimmed error, 50 samples at each corner at 27 C and 3.3 V (trim_untrimmed_mismatch) | 19.80 % at ss_cold sample 39, 2.9 sigma of that corner's samples | at most 20 % | CI |
| local mismatch sigma/mean, untrimmed (mismatch_sigma) | 0.41 % | at most 1.5 % | CI, tt, 50 samples |
| loop phase margin (loop_phase_margin) | 74.15 deg at ss_cold | at least 55 deg | CI |
| the same, picoz_ota's own configuration (ota_phase_margin) | 74.89 deg at ss_cold | at least 55 deg | CI, `signoff/picoz_ota.toml` |
| settle within 1 % after a 10 us supply ramp (startup) | 11.26 us at ss_cold | at most 50 us | CI |
| the same, picoz_startup's own configuration (startup_settle) | 27.82 us at ff_hot, the other blocks as plain netlists | at most 50 us | CI, `signoff/picoz_startup.toml` |
| supply current, output included, code 31 (supply_current) | 7.87 uA at tt | at most 16 uA | CI |
| model against transistors, trimmed current (model_agreement) | 0.0290 % at ff_hot, slope words 0 to 63 compared too (0.0108 % at word 18 alone in CI) | at most 1 % | `make model-cards`, 1694d49 |
| design's slope unit table against fitted slope weights (slope_prediction, project row) | 0.0021 units at ss_cold | at most 0.5 units | `make model-cards`, 1694d49 |
| production weight table against fitted weights (trim_prediction, project row) | 0.00044 % | at most 1 % | CI |
| output change at the pins' stated levels (pin_levels, project row) | 0.075 % at ff_hot | at most 0.1 % | CI |
| least box TC over the 64 slope words (slope_reach, project row) | 35.02 ppm/C at ff_hot (24.82 at ss_cold, 28.72 at tt) | at most 50 ppm/C | CI |
| supply swept up from 1.0 V and back from 3.63 V (zero_state_up, zero_state_down, project rows) | 1.605 uA at ff_hot to 2.358 uA at ss_cold, both ways | 1.60 to 2.40 uA | CI |

The untrimmed rows have thin margins. One sample of 150, ss_cold sample 39, lies about 1 % above its corner at all three corners and reads 19.80 % in trim_untrimmed_mismatch (CI run of 3295c5e), 2.9 of that corner's sigmas above it; it read 20.58 % in the CI run of 85172ad, because every change of the drawn cells redraws the samples. function_corners keeps 0.3 % at ff_hot, less than its mismatch sigma, so parts fall below 1.60 uA there.

## Curves

`make plots` runs the trimmed, trim, loop and start-up benches without mismatch, with every block extracted, and draws these; each picture names its corners and commit. The records draw the noise and rejection curves, and `make layout-png` the layouts.

![Output current after trim against temperature](trimmed_temperature.png)

![Error after trim over supply and compliance](trimmed_error.png)

![Output current against trim code](trim_codes.png)

![Start-up after a 10 us supply ramp at tt](startup_waveform.png)

![OTA loop gain and phase](loop_gain.png)

![Supply rejection](supply_rejection.png)

![Output noise at tt](output_noise.png)

## Start-up and supply events

The start-up is static: the zero-current state is no DC solution, and a DC sweep of the supply up from 1.0 V reaches the operating point at every corner (project row zero_state_up). After a 10 us supply ramp, with the load node ramped with vdd as in the records below (held at 1.6 V through the dips), the output settles within 1 % in 7.34 to 11.26 us at the three corners (electrical characteristics); with a load node that is up before vdd rises it settles later, within the 50 us of the startup row. `make record-startup` (a918e48) and `make record-dips` (54df514), both before the slope legs and with every block extracted, give the rest:

| event | longest recovery to 1 % | highest output peak |
|---|---|---|
| supply ramp of 1 us | 31.6 us (ff_hot) | 25.5 uA (ss_cold) |
| supply ramp of 10 us | 13.2 us (tt) | 10.1 uA (ss_cold), during the ramp |
| supply ramps of 100 us to 10 ms | 0.06 us | 2.47 uA (ss_cold) |
| dip from the corner's supply to 1.5 V, 1 us edges | 4.5 us (ff_hot) | 4.2 uA (ss_cold) |
| dip to 0.5 V, 1 us edges | 17.4 us (tt) | 13.4 uA (ss_cold) |

Every run recovers. The output overshoots after fast ramps and deep dips, and the specification sets no limit on the peak, so a bias tree that cannot take it should be held off until the settle time has passed.

## Model

`model/picoz.va`, compiled by OpenVAF (`make` writes `build/picoz.osdi`), has the macro's ports and gives

    Iout = current_nominal · G(x) · P(dT, x) · (1 + supply_slope·(vdd − 3.3 V)) · W(code) · (1 − output_slope·(vout − 1.6 V)) · H(vdd − vout) · F(vdd)
    P    = 1 + (tc1 + D1(x))·dT + (tc2 + D2(x))·dT² + (tc3 + D3(x))·dT³,   dT = T − 27 C
    x    = (sum of slope_weight_k over the slope pins that are low − slope_weight1 − slope_weight4) / 68
    G    = 1 + gain_x1·x + gain_x2·x² + gain_x3·x³,   Dk = tck_x1·x + tck_x2·x² + tck_x3·x³
    Idd  = Iout + bias_current · Gb(x) · (1 + (bias_tc + Db(x))·dT + bias_tc2·dT²) · (1 + (bias_supply_slope + bias_supply_tc·dT)·(vdd − 3.3 V)) · F_bias(vdd)
    Gb   = 1 + bias_x1·x + bias_x2·x² + bias_x3·x³,   Db = bias_tc_x1·x + bias_tc_x2·x² + bias_tc_x3·x³
    Ir   = diode_current(T) · (exp(V(iout, vdd) / (diode_emission·Vt)) − 1)

W is the weight of the base leg plus those of the legs whose pins are low, relative to code 12, and x the ZTC leg's units against the nominal slope word 18, over 68, so G and P are the nominal word's at 18. H fades the output as its headroom closes, F and F_bias take the output and the supply current smoothly to zero below 2.97 V, and Ir is the output's drain junction to vdd, which conducts while the load node is up and the supply is not. The model bench (`python3 -m picoz.model`, bench `model`) fits the parameters at each corner from block runs on the transistors. The slope weights and the polynomials in x come from a temperature sweep at every slope word (code 12, 3.3 V, 1.6 V). It then compares the compiled model with the transistors only at conditions that the fit did not use (codes 0, 15, 16, 31 and the production code at word 18, the word and code that the two-temperature procedure picks for the simulated part, and words 0, 31, 32 and 63 at code 12; −37.5 to 97.5 C between the fit's points, 3.135 and 3.465 V, 1.05 and 2.15 V), and prints error_pct for the output (row model_agreement), supply_error_pct for the supply current at word 18, slope_supply_error_pct at the other words, and slope_prediction_units (project row slope_prediction), the design's table of slope units against the fitted weights. `make model-cards` writes the three corners' fitted cards to `model/picoz_cards.lib`:

    .lib model/picoz_cards.lib tt
    N1 iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz_fit
    (in .control: pre_osdi build/picoz.osdi)

Fitted at c4d90aa (`make model-cards`, every block extracted), with the errors of the same run:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| current_nominal (code 12, slope word 18, 27 C, 3.3 V, 1.6 V) | 1.95842 uA | 2.37458 uA | 1.62277 uA |
| error_pct, output, every compared word | 0.0208 % (word 0) | 0.0187 % (word 0) | 0.0290 % (word 0) |
| the same at word 18 alone | 0.0049 % | 0.0039 % | 0.0112 % |
| supply_error_pct, supply current at word 18 | 0.084 % | 0.079 % | 0.088 % |
| slope_supply_error_pct, supply current at the other words | 0.69 % | 0.66 % | 0.74 % |
| fitted slope weights, bits 0 to 5 (units) | 0.9996, 2.0006, 3.9997, 7.9995, 15.9993, 32.0013 | the same within 0.0001 | the same within 0.0001 |
| one-point production code (word 18) | 13 | 1 | 28 |
| two-temperature procedure: slope word, then output code | 19, 13 | 5, 7 | 38, 18 |

The bias current's temperature and supply terms are fitted at word 18; its value at 27 C and its tc follow the ZTC leg's units through Gb and Db, fitted from the supply current of the slope word runs, so the supply current holds within 0.74 % at every compared word.

The pins switch at vdd − 0.905 V with a width of 0.156 V, from a sweep of trim_n4 at tt with every block extracted, so a high at vdd − 0.3 V leaves a leg 4e-4 on in the model (under 1e-5 in the transistors). The model has no start-up, loop dynamics or noise. With the supply between about 0.2 and 1 V and the load node up, the transistors conduct back through the output stack's channels (up to about 9 uA), which the model leaves out.

## Production procedure

Measure the output once at code 12 (pins 10011) with the slope word at its nominal 18 (slope pins 101101), 27 C, 3.3 V, with the output at 1.6 V. Then

    python3 -m picoz.production --current 2.2e-6      (or make production CURRENT=2.2e-6)

prints the code, the pin word and the predicted current with its error, a band of ±0.25 % around that error for the legs' mismatch, and the range that the model cards give over temperature, supply and compliance. The code is the one that brings (56 + code)/68 of the measured current nearest 2.00 uA. For 2.2e-6 A it picks code 6 (pins 11001), predicts +0.294 %, band +0.043 to +0.545 %, range −1.052 to +2.265 %.

| input | exit | result |
|---|---|---|
| a reading from 1.554286 to 2.450450 uA | 0 | code, pins, prediction |
| a reading from 0.5 to 5 uA outside that reach | 3 | refused, with the reach and what code 0 or 31 would leave |
| a reading outside 0.5 to 5 uA (such as 2.0 for 2.0e-6), no number, or a malformed option | 2 | refused as bad input |

`--corner NAME --sample N` measures a simulated part instead and simulates it again at its code. An earlier 60-part record (ededd63) found gaps of up to 0.162 % between prediction and measurement, which set the band. The record of a918e48 (`make production-record`, `doc/records/production.md`, every block extracted at 54df514) trimmed samples 1 to 20 of each corner: the worst predicted error is −0.850 % and the worst measured −0.930 % (ss_cold sample 7), and all 60 measured errors lie inside their bands.

## Two-temperature trim

The slope word (pins slope_n5..slope_n0) moves the ZTC leg's share of the mirror and with it the temperature slope, by 10 to 13 ppm/C and 0.6 to 0.75 % of the output a step. Trimmed at two temperatures, a part keeps a box TC near its curvature's (25 to 41 ppm/C) where the one-point trim leaves the corners at up to 188 ppm/C.

| step | insertion | measure, with the output at 1.6 V and 3.3 V | result |
|---|---|---|---|
| 1 | hot, 90 C | output at code 12 and slope word 18 (pins 10011 and 101101) | --hot-current |
| 2 | 27 C | the same | --current |
| 3 | | `python3 -m picoz.production --current A --hot-current A` | slope word and its pins, predicted box TC and 27 C current |
| 4 | 27 C | output at code 12 and the slope word | --slope-current |
| 5 | | the same command with `--slope-current A` | code and its pins, predicted error, band and range |

The command places the part's curve between the model cards' curves by the chord of the two readings, and picks the word whose curve has the least box TC over −40 to 100 C; the chord itself is not zeroed, since the curve is bowed. For readings of 2.37463 uA at 27 C and 2.40910 uA at 90 C (the ss_cold corner) it picks word 5 (pins 111010) with a predicted 24.84 ppm/C and 2.16838 uA at 27 C; with a reading of 2.16840 uA there, code 7 (pins 11000), predicted +0.448 %, band +0.197 to +0.699 %, range +0.188 to +1.046 %. `--hot-temp C` takes another hot insertion from 50 to 100 C.

| input | exit | result |
|---|---|---|
| readings of a part in reach | 0 | slope word, then code |
| a chord that no word brings within 50 ppm/C (word 0 or 63 at its best), or a reading at the word that no code brings within half a step | 3 | refused, with what the end word or code would leave |
| a reading outside 0.5 to 5 uA, a --slope-current more than 3 % from its prediction, a hot temperature outside 50 to 100 C, an option without the one it needs | 2 | refused as bad input |

After the trim, with every block extracted (bench two_temperature, `signoff sim signoff/picoz.toml two_temperature --corner tt,ss_cold,ff_hot --samples 0` at a7a397b, the same in the CI run of 1f845a7):

| corner | slope word | code | box TC, 3.3 V, 1.6 V | error over −40 to 100 C, 2.97 to 3.63 V, 1.0 to 2.2 V | limit |
|---|---|---|---|---|---|
| tt | 19 | 13 | 28.77 ppm/C | +0.428 % | 50 ppm/C, 2 % (project rows) |
| ss_cold | 5 | 7 | 24.83 ppm/C | +0.794 % | |
| ff_hot | 38 | 18 | 35.00 ppm/C | +0.895 % | |

`make production TWO_POINT=1 CORNER=C SAMPLE=N` runs a simulated part through the five steps and prints the measured figures beside the predictions. Over 20 mismatch samples at each corner, every block extracted (`make production-record TWO_POINT=1`, `doc/records/production_two_temperature.md`), and over 200 samples at each corner through the model (`make record-two-temperature`, `doc/records/two_temperature_model.md`), the results are:

| corner | parts | slope words | codes | worst box TC, ppm/C | within 50 ppm/C | worst error, % | within ±2 % | view, run |
|---|---|---|---|---|---|---|---|---|
| tt | 20 | 18 to 21 | 12 to 14 | 32.02 (sample 14) | 20 of 20 | +0.693 at 27 C (sample 3) | 20 of 20 | every block extracted, d862e9e |
| ss_cold | 20 | 5 to 6 | 6 to 7 | 28.24 (sample 3) | 20 of 20 | +0.705 at 27 C (sample 18) | 20 of 20 | |
| ff_hot | 20 | 37 to 40 | 16 to 18 | 40.46 (sample 3) | 20 of 20 | −0.658 at 27 C (sample 12) | 20 of 20 | |
| tt | 200 | 18 to 21 | 12 to 14 | 32.31 (sample 97) | 200 of 200 | 1.135 over the ranges (sample 59) | 200 of 200 | model, 28535c4 |
| ss_cold | 200 | 4 to 6 | 6 to 8 | 28.43 (sample 3) | 200 of 200 | 1.206 (sample 61) | 200 of 200 | |
| ff_hot | 200 | 35 to 40 | 16 to 20 | 40.72 (sample 73) | 200 of 200 | 1.319 (sample 58) | 200 of 200 | |

The production record's error is the measured one at 27 C and 3.3 V; the model record's is the worst over −40 to 100 C, 2.97 to 3.63 V and 1.0 to 2.2 V.

![Output current after the one-point and the two-temperature trim](slope_trim_temperature.png)

## Application notes

- Tie every trim pin to vdd or vss, or drive it from the 3.3 V domain. A pin left open, at mid-rail or driven from 1.2 V logic turns its leg on, since the switch's source sits a gate drive below vdd. The legs switch half on at about vdd − 0.9 V.
- While the load node is up and vdd is not, iout conducts into vdd through the output's drain junctions: 78 uA from a 1.6 V node with vdd at 0 V, and up to about 45 uA drawn from the load node during a dip to 0.5 V (`make record-dips`). Power the load node from the same domain, or limit its current, where that matters.
- Decouple vdd to vss next to the macro. Supply ripple is rejected by about 80 dB at DC but by only 21 dB at 100 kHz, and near 10 MHz it reaches the output undamped (supply rejection, above).
- The core and the unit grid carry fill-exclusion markers (GatPoly.nofill and NoMetFiller), so the chip's fill keeps off them. Keep the chip's routes off the core as well: the vss shield strips over it are on Metal5, and a route over the rppd couples into vr.
- The macro's vdd and vss straps are Metal5; drop the chip's grid onto them. The pins are on Metal3 at the right edge.

## Known limits

- The untrimmed current spans the whole ±20 % that trim reaches. Between ss at 100 C and 2.97 V and ff at 100 C the ratio is above the window's 1.5, so ss at 100 C misses function_corners' 2.40 uA (2.4150 uA, `make crossings` at 54df514). At ff_hot's own 100 C and 3.63 V the corner keeps 0.3 % above 1.60 uA against a mismatch sigma near 0.4 %, so many ff_hot parts read below 1.60 uA there. Trimmed parts are not affected.
- The kit's corner files move rhigh with rppd, and its statistical file draws them apart. With rhigh at its opposite corner the untrimmed current at 27 C reads 2.5144 uA (25.7 %) at ss_cold and 1.5530 uA (22.3 %) at ff_hot, outside the trim reach (`make crossings` at 54df514). Such a part is refused by the production procedure (exit 3).
- Over 200 samples at each corner (`make record-trimmed` at 4463d16), ff_hot sample 79 reads 20.07 % untrimmed (1.5986 uA), one of 600 outside ±20 % at 27 C and 3.3 V. It is within trim reach and trims to 1.25 % through the model.
- The loop's unity-gain frequency is 112, 193 and 63 kHz at tt, ss_cold and ff_hot, under the plan's 200 to 300 kHz at every corner (CI run of 1f845a7); it only slows the settling.
- The worst of the 150 mismatch samples of the locked untrimmed row, ss_cold sample 39, reads 19.80 % untrimmed, 0.20 % inside the window (CI run of 3295c5e); in the CI run of 85172ad, with another draw, it read 20.58 %. The part is within trim reach either way.
- The model leaves out the reverse channel current at supplies between about 0.2 and 1 V.
- The figures of this sheet hold at the nominal slope word 18 (slope pins 101101) unless they name another; a part trimmed at two temperatures (Two-temperature trim) keeps its slope word, and its box TC and error are those of that section.
- A slope word from the 27 C reading alone is not offered: it misses 50 ppm/C with rhigh opposed to rppd (160.9 ppm/C) and at one of 60 mismatch samples (51.0 ppm/C at ff_hot sample 2) in the slope study (`doc/records/slope_study.md`).

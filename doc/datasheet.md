# PICOZ datasheet

PICOZ is a trimmed 2.00 uA current reference, a hard macro for the 3.3 V analog domain of IHP SG13G2. A diode-connected pair of sg13_hv_nmos sits just above its zero-temperature-coefficient point, where its gate-source voltage rises with temperature at the rate of the rppd resistor beside it. A five-transistor OTA holds the resistor voltage at that gate-source voltage, a cascoded PMOS mirror closes the loop, and a 5-bit binary-weighted PMOS array of 56 + code units out of the core's 68 sets the output. One measurement at 27 C and 3.3 V picks the code, after which the output stays within a few percent of 2.00 uA over supply, temperature and compliance. The core and the mirror-and-trim array are drawn; the OTA and the start-up are schematics with estimated wire loads.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 2.97 to 3.63 V |
| vss | ground | substrate tie |
| iout | output | sourced current, 2.00 uA after trim, into a node at 1.0 to 2.2 V |
| trim_n4 .. trim_n0 | input | trim word, active low: a pin at vss turns its leg on, so the code is the inverted pin word. Highs at least vdd − 0.3 V, lows at most 0.3 V, never open |

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 2.97 to 3.63 V |
| temperature | −40 to 100 C |
| output node | 1.0 to 2.2 V, through a real source (benches: 10 kOhm and 2 pF) |
| supply ramp | 10 us in the binding start-up row; 1 us to 10 ms recorded |
| trim | one measurement at code 12 (pins 10011), 27 C, 3.3 V, output at 1.6 V |

## Figures

Rows of the specification and the project's own, from `signoff run` in the CI run of 4d03797 on a clean clone, at tt (27 C, 3.3 V), ss_cold (ss MOS, rppd bcs, −40 C, 2.97 V) and ff_hot (ff MOS, rppd wcs, 100 C, 3.63 V). picoz_core and picoz_array are extracted from their layouts, the OTA and start-up are schematics with estimated wire loads. Records are from the make targets named, each at the commit given.

| figure | value | limit | view | run |
|---|---|---|---|---|
| output current, untrimmed, typical (function_typical) | 1.955 uA | 1.90 to 2.10 uA | extracted | CI, tt |
| output current, untrimmed, corners (function_corners) | 1.602 uA at ff_hot to 2.355 uA at ss_cold | 1.60 to 2.40 uA | extracted | CI |
| error after one-point trim over supply, temperature and compliance (trimmed_accuracy) | 1.61 % at ff_hot (1.11 % at tt) | at most 5 % | extracted | CI |
| the same, 200 mismatch samples at each corner | 2.699 % worst (ss_cold), 600 of 600 inside ±5 % | at most 5 % | model | `make record-trimmed`, 4463d16 |
| temperature coefficient, box method, 3.3 V (tempco) | 33, 170 and 186 ppm/C at tt, ss_cold, ff_hot | at most 200 ppm/C | extracted | CI |
| the same, picoz_core's own configuration (core_tempco) | 186 ppm/C at most | at most 200 ppm/C | picoz_core extracted | CI, `signoff/picoz_core.toml` |
| temperature coefficient at tt (tempco_typical, stretch) | 33.0 ppm/C | at most 100 ppm/C | extracted | CI |
| share of 50 samples below 150 ppm/C (tempco_mismatch, stretch) | 1.00 | at least 0.9 | extracted | CI |
| temperature coefficient, 200 samples at tt | worst 44.87 ppm/C, 90th percentile 39.41 ppm/C, 200 below 150 ppm/C | | extracted | `make record-tempco`, 642b913 |
| trim reach below and above 2.00 uA (trim_reach_low, trim_reach_high) | 21.84 % and 21.43 % | at least 20 % | extracted | CI |
| largest trim step (trim_step) | 1.786 % | at most 2 % | extracted | CI |
| the same, picoz_array's own configuration (array_trim_step) | 1.7855 % | at most 2 % | picoz_array extracted | CI, `signoff/picoz_array.toml` |
| untrimmed error (trim_untrimmed) | 18.99 % at ff_hot | at most 20 % | extracted | CI |
| untrimmed error, 50 samples at each corner (trim_untrimmed_mismatch) | 19.72 % at ss_cold, none outside | at most 20 % | extracted | CI |
| untrimmed error, 200 samples at each corner | 20.07 % at ff_hot sample 79, one of 600 outside | at most 20 % | extracted | `make record-trimmed`, 4463d16 |
| local mismatch sigma/mean, untrimmed (mismatch_sigma) | 0.42 % | at most 1.5 % | extracted | CI, tt, 50 samples |
| loop phase margin (loop_phase_margin) | 60.1, 70.3 and 77.8 deg at ss_cold, tt, ff_hot | at least 55 deg | extracted | CI |
| settle within 1 % after a 10 us supply ramp (startup) | 6.0 us at tt | at most 50 us | extracted | CI |
| settle after ramps of 1 us to 10 ms | 20.86 us worst (1 us ramp, ff_hot), all 15 runs start | | extracted | `make record-startup`, 913fd95 |
| supply current, output included, code 31 (supply_current) | 7.90 uA | at most 16 uA | extracted | CI, tt |
| model against transistors, trimmed current against temperature (model_agreement) | 0.0128 % at ff_hot | at most 1 % | model and extracted | CI |
| production weight table against fitted weights (trim_prediction, project row) | 0.00056 % | at most 1 % | model | CI |
| production record, error after trim, 20 samples at each corner | 0.973 % measured, 0.832 % predicted | | extracted | `make production-record`, ededd63 |
| area of picoz_core, picoz_array | 5538 um2, 20036 um2 | | layout | CI |

## Curves

`make plots` runs the trimmed, trim, loop and start-up benches without mismatch, with picoz_core and picoz_array extracted, and draws these; each picture names its corners and commit (711675d). The layout pictures come from `make layout-png`.

![Output current after trim against temperature](trimmed_temperature.png)

![Error after trim over supply and compliance](trimmed_error.png)

![Output current against trim code](trim_codes.png)

![Start-up after a 10 us supply ramp at tt](startup_waveform.png)

![OTA loop gain and phase](loop_gain.png)

![picoz_core layout, 119.5 by 46.35 um](picoz_core_layout.png)

![picoz_array layout, 123.64 by 162.05 um](picoz_array_layout.png)

## Model

`model/picoz.va`, compiled by OpenVAF (`make` writes `build/picoz.osdi`), has the macro's ports and gives

    Iout = current_nominal · (1 + tc1·dT + tc2·dT² + tc3·dT³) · (1 + supply_slope·(vdd − 3.3 V)) · W(code) · (1 − output_slope·(vout − 1.6 V))
    Idd  = Iout + bias_current · (1 + bias_tc·dT),   dT = T − 27 C

where W is the weight of the base leg plus those of the legs whose pins are low, relative to code 12. The model bench (`python3 -m picoz.model`, bench `model`) fits these parameters at each corner from block runs on the transistors: the output at code 12 against temperature at three supplies, against code at 27 C and against output voltage. It then compares the compiled model with the transistors at the code that the production procedure picks, over −40 to 100 C at the trimmed bench's supplies and compliances. `make model-cards` writes the three corners' fitted cards to `model/picoz_cards.lib`:

    .lib model/picoz_cards.lib tt
    N1 iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 vdd vss picoz_fit
    (in .control: pre_osdi build/picoz.osdi)

Fitted at f465f4d (`make model-cards`, picoz_core and picoz_array extracted), with the model's difference from the transistors at the production code:

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| current_nominal (code 12, 27 C, 3.3 V, 1.6 V) | 1.95522 uA | 2.37080 uA | 1.62011 uA |
| tc1 | 4.89 ppm/C | 187.6 ppm/C | −168.1 ppm/C |
| tc2 | 7.84e-7 /C² | 9.75e-7 /C² | 6.14e-7 /C² |
| tc3 | −4.69e-9 /C³ | −4.78e-9 /C³ | −4.47e-9 /C³ |
| supply_slope | 0.0106 %/V | 0.0084 %/V | 0.0135 %/V |
| output_slope | 6.2e-6 /V | 5.8e-6 /V | 6.6e-6 /V |
| weight_base, weight_bit0 .. bit4 | 0.823533; 0.014704, 0.029410, 0.058821, 0.117645, 0.235293 | the same to 1e-6 | the same to 1e-6 |
| bias_current (27 C, 3.3 V) | 5.43 uA | 6.35 uA | 4.69 uA |
| production code | 14 | 1 | 28 |
| error_pct, model against transistors | 0.0054 % | 0.0064 % | 0.0128 % |
| prediction_error_pct, weight table against fit | 0.00047 % | 0.00039 % | 0.00056 % |

The model holds over the operating conditions with the pins at their rails. It has no start-up, loop dynamics or noise. Its pin threshold (vdd − 0.56 V, from a sweep of trim_n4 at tt) and output headroom are set, not fitted.

## Production procedure

Measure the output once at code 12 (pins 10011), 27 C, 3.3 V, with the output at 1.6 V. Then

    python3 -m picoz.production --current 2.2e-6      (or make production CURRENT=2.2e-6)

prints the code, the pin word and the predicted current with its error. The code is the one that brings (56 + code)/68 of the measured current nearest 2.00 uA. A current that no code brings within half a step, outside 1.5543 to 2.4505 uA, is refused with exit 3; input that is no number, or a malformed option, with exit 2. `--corner NAME --sample N` measures a simulated part instead and simulates it again at its code.

`make production-record CELLS=build/model_cards/spec/model/tt/cells.spice` at ededd63 trimmed samples 1 to 20 of each corner with picoz_core and picoz_array extracted, and simulated each again at its code (`doc/records/production.md`):

| corner | untrimmed at code 12 | codes | worst predicted error | worst measured error |
|---|---|---|---|---|
| tt | 1.939 to 1.972 uA | 13, 14 | 0.679 % | 0.686 % |
| ss_cold | 2.353 to 2.390 uA | 1, 2 | 0.832 % | 0.973 % |
| ff_hot | 1.606 to 1.636 uA | 27 to 29 | 0.578 % | 0.736 % |

A code step is 1/(56 + code) of the output, 1.75 % at code 1 and 1.19 % at code 28, so the prediction is within half a step; the measured error adds the mismatch of the legs.

## Known limits

- The untrimmed current spans the whole ±20 % that trim reaches. Between ss at 100 C and 2.97 V (2.4106 uA) and ff at 100 C (1.602 uA) the ratio is 1.505 against the window's 1.5, so ss at 100 C misses function_corners' 2.40 uA by 0.4 % (`make crossings` at effbee6). Trimmed parts are not affected.
- The kit's corner files move rhigh with rppd, and its statistical file draws them apart. With rhigh at its opposite corner the untrimmed current at 27 C reads 2.5095 uA (25.5 %) at ss_cold and 1.5498 uA (22.5 %) at ff_hot, outside the trim reach (`make crossings` at effbee6). Such a part is refused by the production procedure (exit 3).
- Margins are thin on two rows: trim_untrimmed_mismatch keeps 0.28 % and function_corners 0.1 % at ff_hot. Over 200 samples at each corner (`make record-trimmed` at 4463d16), ff_hot sample 79 reads 20.07 % untrimmed (1.5986 uA), one of 600 outside ±20 %. It is within trim reach and trims to 1.25 % through the model.
- The output peaks during and after the supply ramp: 3.45 uA at tt and 4.96 uA at ss_cold after a 10 us ramp, and up to 29.25 uA after a 1 us ramp at ss_cold (`make record-startup` at 913fd95). The specification sets no limit on the peak.
- Trim pins switch their legs at about vdd − 0.56 V (2.74 V at 3.3 V, tt). A high below that, a pin left open or one driven from a 1.2 V domain turns its leg on.
- The OTA and the start-up are not drawn. Their rows are judged with estimated wire loads on their nets (20 fF on pg, vr and vn, 10 fF on pc and vbn).
- Noise is not characterised, and the model has no noise.
- The specification names a second trim, of the temperature slope at two test temperatures, as later work. It is not built.

# PICOZ

PICOZ is a trimmed 2.00 uA current reference for the 3.3 V analog domain of IHP SG13G2, built as a hard macro to bias laser-driver and TIA bias trees at microwatt power. A diode-connected sg13_hv_nmos is biased just above its zero-temperature-coefficient (ZTC) point, where its gate-source voltage rises with temperature at the same relative rate as an rppd resistor. A five-transistor OTA forces the resistor voltage to that gate-source voltage, a cascoded PMOS mirror closes the loop, and a 5-bit binary-weighted PMOS array sets the output ratio, so one trim at 27 C and 3.3 V leaves the current flat over supply, temperature and compliance.

![PICOZ top level](doc/block_diagram.png)

The diagram is the xschem top level `xschem/picoz.sch`, exported by `make diagram`. The datasheet, with every figure, the main curves, the model, the production procedure and the known limits, is [`doc/datasheet.md`](doc/datasheet.md).

## Set-up

    make          # Python packages of requirements.txt in build/venv, every view, the typical result of every bench
    make check    # pytest, the own layout rules, then signoff run on each configuration in signoff/, as CI runs it

These two commands are the whole set-up on a machine with ngspice, OpenVAF, xschem, KLayout, Magic, netgen, `signoff` (the project's sign-off tool) and the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with venv. Only a run whose last line is SIGNOFF PASS is signed off.

## Ports

| port | direction | description |
|---|---|---|
| vdd | supply | 2.97 to 3.63 V |
| vss | ground | substrate tie |
| iout | output | sourced current, 2.00 uA after trim, into a node between 1.0 and 2.2 V |
| trim_n4 .. trim_n0 | input | trim word trim_n[4:0], active low: a pin at vss turns its leg on, so the code is the inverted pin word. Highs at least vdd - 0.3 V, lows at most 0.3 V, never open |

The nominal code is 12 (trim_n = 10011). The output is Iunit · (56 + code), with 68 units in each core leg, so a code step is 1/56 of the base at most.

## Blocks

| cell | file | contents |
|---|---|---|
| picoz_core | `circuits/picoz_core.spice` | ZTC NMOS pair (two 1.6 um by 10 um in series), 36.2 kOhm rhigh in its source, 725 kOhm rppd, MOS capacitor on vn, drawn (`layout/picoz_layout.py`) |
| picoz_ota | `circuits/picoz_ota.spice` | NMOS pair in weak inversion, PMOS load mirror, tail on vbn (0.15 uA) |
| picoz_startup | `circuits/picoz_startup.spice` | pull-up (four long PMOS in series, 0.76 uA at tt), vr sense, injector on pg |
| picoz_array | `circuits/picoz_array.spice` | picoz_mirror and picoz_trim, drawn together as one cell (`layout/picoz_layout.py`) |
| picoz_mirror | `circuits/picoz_array.spice` | 68-unit cascoded core legs, uncascoded vbn leg, pc generator, 8.4 pF MIM from pg to vdd |
| picoz_trim | `circuits/picoz_array.spice` | base leg of 56 units, bit legs of 1 to 16 units, each with switch and cascode |
| picoz | `xschem/picoz.sch` | the top level, netlisted to `build/picoz.spice` |
| picoz_model | `model/picoz.va` | Verilog-A model of the macro with its ports, compiled by OpenVAF into `build/picoz.osdi`; fitted cards in `model/picoz_cards.lib` |

Every ratio-setting unit is one 3 um by 10 um sg13_hv_pmos instance, so each draws its own mismatch. `circuits/generate_units.py` types out `circuits/picoz_array.spice`, which holds the array with its mirror and trim. The design and its failures so far are in `doc/design_notes.md`, and the plan review in `doc/design_review.rst`.

## Results

From `signoff run signoff/picoz.toml` (its `spec/table.md`) in the CI run of 4d03797 on a clean clone; later commits change only documents. picoz_core and picoz_array are simulated as extracted from their layouts, and the OTA and start-up as schematics with estimated wire loads (signoff's table calls every row "met on the schematic" because those two blocks are not drawn). The datasheet adds the long records.

| row | figure | limit | status | view |
|---|---|---|---|---|
| function_typical | 1.955 uA at tt | 1.90 to 2.10 uA | met | core and array extracted |
| function_corners | 1.602 uA at ff_hot (2.355 at ss_cold) | 1.60 to 2.40 uA | met | core and array extracted |
| trimmed_accuracy | 1.61 % at ff_hot (1.11 at tt) | at most 5 % | met | core and array extracted |
| tempco | 186 ppm/C at ff_hot (170 at ss_cold, 33 at tt) | at most 200 ppm/C | met | core and array extracted |
| trim_reach_low | 21.84 % | at least 20 % | met | core and array extracted |
| trim_reach_high | 21.43 % | at least 20 % | met | core and array extracted |
| trim_step | 1.786 % | at most 2 % | met | core and array extracted |
| trim_untrimmed | 18.99 % at ff_hot | at most 20 % | met | core and array extracted |
| trim_untrimmed_mismatch | 19.72 % at ss_cold sample 39, none of 150 outside | at most 20 % | met | core and array extracted |
| mismatch_sigma | 0.42 % | at most 1.5 % | met | core and array extracted |
| loop_phase_margin | 60.1 deg at ss_cold (70.3 at tt) | at least 55 deg | met | core and array extracted |
| startup | 6.0 us at tt (peak 3.45 uA after the ramp) | at most 50 us | met | core and array extracted |
| supply_current | 7.90 uA at tt, code 31 | at most 16 uA | met | core and array extracted |
| model_agreement | 0.0128 % at ff_hot (0.0054 at tt) | at most 1 % | met | model against core and array extracted |
| trim_prediction (project row) | 0.00056 % at ff_hot | at most 1 % | met | model |
| tempco_typical (stretch) | 33.0 ppm/C | at most 100 ppm/C | met | core and array extracted |
| tempco_mismatch (stretch) | 1.00 of 50 samples below 150 ppm/C | at least 0.9 | met | core and array extracted |

The last line of that run is SIGNOFF PASS for each of `signoff/picoz.toml`, `signoff/picoz_core.toml` (core_tempco, 186 ppm/C at most) and `signoff/picoz_array.toml` (array_trim_step, 1.7855 %), with drc, lvs and pex passing on both drawn cells. The three planted faults are caught: the OTA inputs swapped (`tests/faults/ota_inputs_swapped.patch`) fails function_typical (58.8 uA), the trim pins of bits 0 and 1 swapped (`tests/faults/trim_pins_swapped.patch`) fails trim_prediction through the model's fitted weights (1.754 % at every corner), and the centre unit of the array strapped to bit 1 (`tests/faults/centre_unit_strapped.patch`) fails lvs.

The margins are thin where the window is tight: trim_untrimmed_mismatch keeps 0.28 % and function_corners 0.1 % at ff_hot. `signoff/pending`, which `make check` prints at its end, holds three project rows outside the locked corners and samples: ss at 100 C reads 2.41 uA (`make crossings`), rhigh drawn opposite to rppd puts the untrimmed current 22.5 to 25.5 % off, and one of 600 mismatch samples (ff_hot sample 79, `make record-trimmed`) reads 20.07 % untrimmed. The design notes have the analysis and the attempts.

## Model

`model/picoz.va` gives the output current against temperature, supply, trim code and output voltage, as a cubic in temperature about 27 C, a supply slope, the fitted weight of the base leg and of each trim leg, and an output slope. The bench `model` (`picoz/model.py`, fit in `picoz/model_fit.py`) fits it at each corner from block runs on the transistors, simulates the compiled model and the transistors at the code that the production procedure picks, and prints error_pct (row model_agreement) and prediction_error_pct (the project's row trim_prediction, the production weight table against the fitted weights). `make model-cards` writes the fitted cards of the three corners to `model/picoz_cards.lib`. The datasheet gives the equation and how to use it.

## Production procedure

A part is measured once at code 12 (pins 10011), 27 C and 3.3 V with its output at 1.6 V, and

    make production CURRENT=2.2e-6                 # python3 -m picoz.production --current 2.2e-6
    make production CORNER=ss_cold SAMPLE=7        # a simulated part, then simulated again at its code

prints the code, the pin word and the predicted current with its error, and for a simulated part the measured current beside it. A current that no code brings within half a step (outside 1.5543 to 2.4505 uA) is refused with exit 3, and input that is no number or a malformed option with exit 2. `make production-record CELLS=build/model_cards/spec/model/tt/cells.spice` (the cell netlist that `make model-cards` left, picoz_core and picoz_array extracted) trimmed samples 1 to 20 of each corner at ededd63 (`doc/records/production.md`, 5.3 minutes):

| corner | untrimmed at code 12 | codes | worst predicted error | worst measured error |
|---|---|---|---|---|
| tt | 1.939 to 1.972 uA | 13, 14 | 0.679 % | 0.686 % |
| ss_cold | 2.353 to 2.390 uA | 1, 2 | 0.832 % | 0.973 % |
| ff_hot | 1.606 to 1.636 uA | 27 to 29 | 0.578 % | 0.736 % |

The worst measured error, +0.973 % at ss_cold sample 18 (code 1), is half a step (0.88 % there) plus the mismatch of the legs.

## Records and plots

Long runs outside CI leave generated tables in `doc/records/`, each with its date, commit and command:

| target | record | result |
|---|---|---|
| `make record-trimmed` | trimmed accuracy of 200 mismatch samples at each corner, through the model (`trimmed_model.md`) | all 600 samples trimmed inside ±5 %; worst 1.241, 2.699 and 2.317 % at tt, ss_cold and ff_hot (4463d16, model figures). Untrimmed, ff_hot sample 79 reads 20.07 %, one of 600 outside ±20 %, listed in `signoff/pending` |
| `make record-startup` | start-up after supply ramps of 1 us, 10 us, 100 us, 1 ms and 10 ms at tt, ss_cold and ff_hot (`startup.md`, 913fd95) | all 15 start; longest settle 20.86 us (1 us ramp, ff_hot), highest peak after the ramp 29.25 uA (1 us ramp, ss_cold) |
| `make record-tempco` | tempco of 200 mismatch samples at tt (`tempco.md`, 642b913) | worst 44.87 ppm/C, 90th percentile 39.41 ppm/C, all 200 below 150 ppm/C |
| `make production-record` | production trim of samples 1 to 20 at each corner (`production.md`, ededd63) | worst measured error 0.973 % |

`make plots` runs its own benches with picoz_core and picoz_array extracted and draws the plots below, each naming its corners and commit.

![Output current after trim against temperature](doc/trimmed_temperature.png)

![Error after trim over supply and compliance](doc/trimmed_error.png)

![Output current against trim code](doc/trim_codes.png)

![OTA loop gain and phase](doc/loop_gain.png)

![Start-up after a 10 us supply ramp at tt](doc/startup_waveform.png)

## Layout

Two cells are drawn by `layout/picoz_layout.py` with the kit's PCells, and OTA and start-up stay schematics with estimated wire loads. picoz_array holds all 233 mirror and trim units in one common-centroid grid of 27 by 9 places (ten of them dummies) inside a ring of dummies, with every leg's centroid at the grid centre (0.000 um off), the cascodes, switches and pc diode below it in the same n-well, the two NMOS bias devices under that, and the compensation MIM over the grid. picoz_core has the vn capacitor, the ZTC pair on one diffusion and rhigh in one row under the rppd serpentine, inside a substrate tie ring.

| cell | size | area | drc, lvs, pex | own rules, worst N+ to tie |
|---|---|---|---|---|
| picoz_core | 119.5 by 46.35 um | 5538 um2 | pass | 11.8 um |
| picoz_array | 123.64 by 162.05 um | 20036 um2 | pass | 3.6 um |

Areas are from `signoff run signoff/picoz_core.toml` and `signoff/picoz_array.toml`, and tie distances from `make rules`, all at effbee6.

| picoz_array port | pin, x from the left edge |
|---|---|
| vr, vn | 18.96, 32.66 um |
| pg, pc, vbn | 35.82, 105.85, 91.82 um |
| iout | 50.08 um |
| trim_n4 .. trim_n0 | 51.82 to 83.82 um, 8 um apart |
| vdd, vss | n-well tie ring, substrate tie ring (Metal1) |

picoz_core has vr and vn as Metal2 pins on its bottom edge and vss on its Metal1 tie ring.

![picoz_core layout](doc/picoz_core_layout.png)

![picoz_array layout](doc/picoz_array_layout.png)

## Commands

| command | what it does |
|---|---|
| `make` | builds every view (the generated array file, the top-level netlist, that netlist opened at pg for the loop and start-up benches, and the drawn cells) and prints the typical results of every bench |
| `make check` | pytest, the own layout rules, then `signoff run` on each configuration in `signoff/`, then the open items of `signoff/pending`; this is what CI runs |
| `make diagram` | exports the block diagram (needs xvfb-run) |
| `make layout` | draws picoz_core and picoz_array with the kit's PCells (`layout/picoz_layout.py`) into `build/gds/`, by `PYTHON_EXE` where it names a Python with the klayout module, else by KLayout |
| `make layout-png` | exports `doc/picoz_core_layout.png` and `doc/picoz_array_layout.png` (`layout/layout_png.py`) |
| `make trim-samples` | step_max_pct of the trim bench over 50 mismatch samples at tt (recorded at effbee6 with picoz_array extracted: 1.764 to 1.830 %, all 50 under 2 %) |
| `make rules` | the project's own layout rules on `build/gds/picoz_core.gds` and `build/gds/picoz_array.gds`: every N+ area outside an n-well within 20 um of a substrate tie (LU.b), and the wide-metal spacings of Metal1 to Metal5 and TopMetal2; fails while a cell is not drawn |
| `make crossings` | runs the shortest benches once at the crossings that the specification's ranges allow (`benches/crossings.toml`), outside CI, and writes `build/crossings/table.md` |
| `make model-cards` | runs the model bench at tt, ss_cold and ff_hot into `build/model_cards` and writes the fitted cards to `model/picoz_cards.lib` |
| `make record-trimmed` | trimmed accuracy of 200 mismatch samples at each corner through the model (`benches/record_trimmed.toml`, `benches/record_trimmed.py`), outside CI, into `doc/records/trimmed_model.md` |
| `make production CURRENT=2.2e-6` | trim code, pin word and predicted current of a part measured at code 12, 27 C, 3.3 V and 1.6 V (`picoz/production.py`) |
| `make production CORNER=ss_cold SAMPLE=7` | the same for a part simulated at a locked corner and mismatch seed, then simulated again at its code; `CELLS=FILE` simulates that cell netlist in place of `circuits/` |
| `make production-record` | the production trim of samples 1 to 20 at every locked corner, two at a time, into `build/production/record.md` and `doc/records/production.md`; `CELLS=FILE` as for `make production` |
| `make record-startup` | start-up after supply ramps of 1 us to 10 ms at tt, ss_cold and ff_hot (`benches/records.toml`), outside CI, into `doc/records/startup.md` |
| `make record-tempco` | tempco of 200 mismatch samples at tt, outside CI, into `doc/records/tempco.md` |
| `make plots` | runs the trimmed, trim, loop and start-up benches into `build/plots` and draws the datasheet plots in `doc/` (`benches/plots.py`), outside CI; it runs `make layout-png` first |

`.ci/run` installs make and python3-venv, checks that the tools and the kit are there, and runs `make check`, which sets up `build/venv` from `requirements.txt` (numpy, scipy, pytest, klayout, matplotlib) before its first run. On the 8-core machine, the CI run of 4d03797 on a clean clone took 14.4 minutes, 863 s of it in `make check`.

While designing, one bench at one corner is `signoff sim signoff/picoz.toml BENCH --corner tt`.

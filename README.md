# PICOZ

PICOZ is a trimmed 2.00 uA current reference for the 3.3 V analog domain of IHP SG13G2, built as a hard macro to bias laser-driver and TIA bias trees at microwatt power. A diode-connected sg13_hv_nmos is biased just above its zero-temperature-coefficient (ZTC) point, where its gate-source voltage rises with temperature at the same relative rate as an rppd resistor. A five-transistor OTA forces the resistor voltage to that gate-source voltage, a cascoded PMOS mirror closes the loop, and a 5-bit binary-weighted PMOS array sets the output ratio, so one trim at 27 C and 3.3 V leaves the current flat over supply, temperature and compliance.

![PICOZ top level](doc/block_diagram.png)

The diagram is the xschem top level `xschem/picoz.sch`, exported by `make diagram`. Every block is drawn, and the top cell `picoz` (155.64 by 331.54 um) with its LEF is the macro that a chip places. The datasheet, with every figure, the main curves, the model, the production procedure, the application notes and the known limits, is [`doc/datasheet.md`](doc/datasheet.md).

## Set-up

    make          # Python packages of requirements.txt in build/venv, every view, the typical result of every bench
    make check    # pytest, the own layout rules, then signoff run on each configuration in signoff/, as CI runs it

These two commands are the whole set-up on a machine with ngspice, OpenVAF, xschem, KLayout, Magic, netgen, `signoff` (the project's sign-off tool) and the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with venv. Only a run whose last line is SIGNOFF PASS is signed off.

## Ports

| port | direction | layer and place | description |
|---|---|---|---|
| vdd | supply | Metal5 strap, right side | 2.97 to 3.63 V |
| vss | ground | Metal5 strap, left side | substrate tie |
| iout | output | Metal3, right edge, y 84.80 um | sourced current, 2.00 uA after trim, into a node between 1.0 and 2.2 V |
| trim_n4 .. trim_n0 | input | Metal3, right edge, y 86.40 to 92.80 um in that order | trim word trim_n[4:0], active low: a pin at vss turns its leg on, so the code is the inverted pin word. Highs at least vdd − 0.3 V, lows at most 0.3 V, never open |
| slope_n5 .. slope_n0 | input | Metal3, right edge, y 94.40 to 102.40 um in that order | slope word slope_n[5:0], active low like the trim word, each bit switching 1 to 32 units into the ZTC leg. Levels as for trim_n |

The nominal code is 12 (trim_n = 10011). The output is Iunit · (56 + code), with 68 units in each core leg, so a code step is 1/56 of the base at most. The slope word adds its count of units to the ZTC leg's fixed 50; its nominal 18 (slope_n = 101101) gives the 68 at which every row is judged, and the bench `slope` sweeps every word over temperature (design notes, Temperature-slope trim).

## Blocks

| cell | file | contents |
|---|---|---|
| picoz_core | `circuits/picoz_core.spice` | ZTC NMOS pair (two 1.6 um by 10 um in series), 36.2 kOhm rhigh in its source, 725 kOhm rppd in five pieces, MOS capacitor on vn |
| picoz_ota | `circuits/picoz_ota.spice` | NMOS pair in weak inversion, PMOS load mirror, tail on vbn (94 nA at tt) |
| picoz_startup | `circuits/picoz_startup.spice` | pull-up (four long PMOS in series, 0.76 uA at tt), vr sense, injector on pg |
| picoz_array | `circuits/picoz_array.spice` | picoz_mirror and picoz_trim, drawn together as one cell |
| picoz_mirror | `circuits/picoz_array.spice` | 68-unit cascoded resistor leg, ZTC leg of 50 fixed units and six slope bits of 1 to 32 units, each with a cascode and under it a switch (0.1 um by 10 um a unit), uncascoded vbn leg, pc generator, 8.4 pF MIM from pg to vdd |
| picoz_trim | `circuits/picoz_array.spice` | base leg of 56 units, bit legs of 1 to 16 units, each with a switch and a cascode; the bit switches are 0.2 um by 10 um a unit, the base switch 1.12 um by 1 um |
| picoz | `xschem/picoz.sch` | the top level, netlisted to `build/picoz.spice` with the route loads of `circuits/picoz_routes.spice` |
| picoz_model | `model/picoz.va` | Verilog-A model of the macro with its ports, compiled by OpenVAF into `build/picoz.osdi`; fitted cards in `model/picoz_cards.lib` |

Every ratio-setting unit is one 3 um by 10 um sg13_hv_pmos instance, so each draws its own mismatch. `circuits/generate_units.py` types out `circuits/picoz_array.spice`, and `layout/route_loads.py` writes `circuits/picoz_routes.spice` from the macro's extraction. The design and its failures are in `doc/design_notes.md`, and the reviews in `doc/design_review.rst`.

## Results

From `signoff run` on each configuration (its `spec/table.md`) in the CI run of 3a65b83 on a clean clone, the same figures as in the CI runs of 4db333f and a1880ea. In `signoff/picoz.toml` all four leaf blocks are simulated as extracted from their layouts, and the top netlist carries the routes between them as loads from the macro's extraction.

| row | figure | limit | status |
|---|---|---|---|
| function_typical | 1.958 uA at tt | 1.90 to 2.10 uA | met |
| function_corners | 1.605 uA at ff_hot (2.358 at ss_cold) | 1.60 to 2.40 uA | met |
| trimmed_accuracy | 1.78 % at ff_hot (1.23 at ss_cold, 0.64 at tt) | at most 5 % | met |
| tempco | 187.8 ppm/C at ff_hot (170.4 at ss_cold, 32.9 at tt) | at most 200 ppm/C | met |
| trim_reach_low | 21.84 % | at least 20 % | met |
| trim_reach_high | 21.43 % | at least 20 % | met |
| trim_step | 1.786 % | at most 2 % | met |
| trim_untrimmed | 18.87 % at ff_hot | at most 20 % | met |
| trim_untrimmed_mismatch | 19.80 % at ss_cold sample 39, at 27 C and 3.3 V | at most 20 % | met, 2.9 sigma at ss_cold |
| mismatch_sigma | 0.41 % | at most 1.5 % | met |
| loop_phase_margin | 74.15 deg at ss_cold (79.57 at tt) | at least 55 deg | met |
| startup | 11.26 us at ss_cold (9.18 at tt) | at most 50 us | met |
| supply_current | 7.87 uA at tt, code 31 | at most 16 uA | met |
| model_agreement | 0.0290 % at ff_hot (0.0187 at ss_cold), at the nominal words and at the slope words and codes that the procedures pick | at most 1 % | met |
| tempco_typical (stretch) | 32.9 ppm/C | at most 100 ppm/C | met |
| tempco_mismatch (stretch) | 1.00 of 50 samples below 150 ppm/C | at least 0.9 | met |
| trim_prediction (project) | 0.00044 % at ff_hot | at most 1 % | met |
| slope_prediction (project) | 0.0021 units at ss_cold | at most 0.5 units | met |
| pin_levels (project) | 0.075 % at ff_hot, slope pins at the port levels too | at most 0.1 % | met |
| slope_reach (project) | 35.03 ppm/C at ff_hot (24.83 at ss_cold) | at most 50 ppm/C | met |
| slope_two_temperature_tc (project) | 35.00 ppm/C at ff_hot (24.83 at ss_cold, 28.77 at tt), after the two-temperature trim | at most 50 ppm/C | met |
| slope_two_temperature_error (project) | 0.895 % at ff_hot (0.428 at tt), after the two-temperature trim | at most 2 % | met |
| zero_state_up, zero_state_down (project) | 1.605 uA at ff_hot to 2.358 uA at ss_cold, both ways | 1.60 to 2.40 uA | met |

All six configurations end SIGNOFF PASS in the CI run of 3a65b83. The five block and macro configurations pass drc, lvs and pex on their drawn cells: `signoff/picoz_core.toml` (core_tempco, 187.81 ppm/C at most), `signoff/picoz_array.toml` (array_trim_step, 1.7860 %), `signoff/picoz_ota.toml` (ota_phase_margin, 74.89 deg at least), `signoff/picoz_startup.toml` (startup_settle, 27.82 us at ff_hot with the other blocks as plain netlists) and `signoff/picoz_macro.toml` (macro_function, 1.6049 to 2.3584 uA on the whole extracted macro, and its LEF). `signoff/picoz.toml` meets every locked row and every project row.

The five planted faults of that run are caught: the top-level schematic crossing vr and vn at the OTA inputs (`tests/faults/ota_inputs_swapped.patch`) fails function_typical (59.6 uA at tt), the trim pins of bits 0 and 1 swapped (`tests/faults/trim_pins_swapped.patch`) fails trim_prediction through the model's fitted weights (1.754 % at every corner), the centre unit of the array strapped to bit 1 (`tests/faults/centre_unit_strapped.patch`) fails lvs of picoz_array, vr and vn crossed by the top cell's routes (`tests/faults/macro_inputs_crossed.patch`) fail lvs of the macro, and the slope pins of bits 0 and 1 swapped (`tests/faults/slope_pins_swapped.patch`) fail slope_prediction (2.0008 units at ss_cold, 0.0021 on the design).

The margins are thin where the window is tight: the worst of 150 mismatch samples (ss_cold sample 39) reads 19.80 % against the 20 % of trim_untrimmed_mismatch, 2.9 of its corner's sigmas above the corner, and function_corners keeps 0.3 % at ff_hot, less than its mismatch sigma, so parts fall below 1.60 uA there. The same sample read 20.58 % in the CI run of 85172ad: every change of the drawn cells reorders the extracted netlist and redraws the samples, so a later change can put one outside again. Strong-inversion units with a larger OTA pair and ZTC device halve the mismatch (sigma/mean 0.245 % at tt on the schematic, `make record-mismatch`), and they were drawn, but with this ngspice and the kit's PSP103 they would take `make check` to about 170 to 220 CPU minutes against the budget of 120, after six recorded ways of sweeping the trim code, so that candidate is kept in the history (d97787e) and not adopted (design notes, Matching and Budget of the three-gate units). `signoff/pending`, which `make check` prints at its end, holds the project's open items outside the locked rows: the crossing ss at 100 C, rhigh drawn opposite to rppd, the untrimmed tail (ff_hot parts below 1.60 uA at the corner's own 100 C and 3.63 V, and one of 600 mismatch samples at 20.07 % at 27 C and 3.3 V), the loop's unity-gain frequency under the plan's window at every corner, the model's reverse current at supplies under 1 V, and a tool row on fill markers. Every part of the slope trim is built. The design notes have the analysis and the attempts.

## Model

`model/picoz.va` gives the output and supply currents against temperature, supply, trim code, slope word and output voltage: a cubic in temperature about 27 C, a supply slope, the fitted weight of the base leg and of each trim leg, the fitted units of each slope bit with cubics in the ZTC leg's units of the current, of each temperature coefficient and of the bias current and its tc, an output slope, fades below 2.97 V, and the output's drain diode to vdd. The bench `model` (`picoz/model.py`, fit in `picoz/model_fit.py`) fits it at each corner from block runs on the transistors, and compares the compiled model with the transistors only at codes, temperatures, supplies and compliances that the fit did not use. It also runs every slope word over temperature, and compares at the word and code that the two-temperature procedure picks and at words 0, 31, 32 and 63. It prints error_pct (row model_agreement), supply_error_pct for the supply current at word 18 and slope_supply_error_pct at the other words, prediction_error_pct (the project's row trim_prediction, the production weight table against the fitted weights), and slope_prediction_units (row slope_prediction, the design's slope unit table against the fitted slope weights). `make model-cards` writes the fitted cards of the three corners to `model/picoz_cards.lib`. The datasheet gives the equation and how to use it.

## Production procedure

A part is measured once at code 12 (pins 10011), 27 C and 3.3 V with its output at 1.6 V, and

    make production CURRENT=2.2e-6                 # python3 -m picoz.production --current 2.2e-6
    make production CORNER=ss_cold SAMPLE=7        # a simulated part, then simulated again at its code

prints the code, the pin word, the predicted current with its error, the band with the legs' mismatch (±0.25 %) and the range over temperature, supply and compliance from the model cards; for a simulated part it prints the measured current beside them. A current that no code brings within half a step (outside 1.554286 to 2.450450 uA) is refused with exit 3. A reading outside 0.5 to 5 uA (such as 2.0 for 2.0e-6), no number, or a malformed option is refused with exit 2. `make production-record CELLS=FILE LAYOUT_COMMIT=REV` trims samples 1 to 20 of each corner with the cell netlist FILE (`doc/records/production.md`, a918e48, every block extracted at 54df514):

| corner | untrimmed at code 12 | codes | worst predicted error | worst measured error |
|---|---|---|---|---|
| tt | 1.945 to 1.974 uA | 13, 14 | +0.715 % | −0.720 % |
| ss_cold | 2.360 to 2.391 uA | 1, 2 | −0.850 % | −0.930 % |
| ff_hot | 1.611 to 1.637 uA | 27, 28 | +0.517 % | +0.536 % |

Every measured error lies inside its predicted band. The worst, −0.930 % at ss_cold sample 7 (code 1), is half a step (0.88 % there) plus the mismatch of the legs.

The two-temperature form sets the slope word as well. The part is read at code 12 and slope word 18 at 90 C and at 27 C, the command picks the slope word from the two readings and the model cards, the part is read again at 27 C at that word, and the output code follows from that reading:

    make production CURRENT=2.37463e-6 HOT=2.40910e-6                       # slope word 5 (pins 111010), predicted 24.84 ppm/C
    make production CURRENT=2.37463e-6 HOT=2.40910e-6 SLOPE_CURRENT=2.1684e-6   # then code 7 (pins 11000)
    make production TWO_POINT=1 CORNER=ss_cold SAMPLE=7                     # a simulated part through both insertions

A chord that no word brings within 50 ppm/C is refused with exit 3, as is a reading at the word that no code brings within half a step; a reading at the word more than 3 % from its prediction, or a hot temperature outside 50 to 100 C, with exit 2. The bench two_temperature runs the same steps on the transistors at each corner (datasheet, Two-temperature trim). A slope word from the 27 C reading alone was studied and is not offered (`make record-slope-study`, `doc/records/slope_study.md`): it misses 50 ppm/C with rhigh opposed to rppd and at one of 60 mismatch samples, where the two-temperature word holds every part of the study.

## Records and plots

Long runs outside CI leave generated tables in `doc/records/`, each with its date, commit, command and view:

| target | record | result |
|---|---|---|
| `make record-dips` | recovery from supply dips to 1.5 V and 0.5 V with 1 us edges, and from ramps of 1 us to 10 ms, at tt, ss_cold and ff_hot (`dips.md`, 54df514) | all 24 recover; longest 31.6 us after a 1 us ramp at ff_hot; highest peak 25.5 uA after a 1 us ramp at ss_cold; down to −45.2 uA from the load node during the dip to 0.5 V at ff_hot |
| `make record-startup` | start-up after supply ramps of 1 us to 10 ms at the three corners, with a time-step check of the 10 ms ramp (`startup.md`, a918e48) | all 15 start; longest settle 31.6 us (1 us ramp, ff_hot), 13.2 us after the 10 us ramp; highest peak after the ramp 25.5 uA (1 us ramp, ss_cold) |
| `make record-noise` | output noise at tt from 0.1 Hz to 1 MHz, and the rppd's noise against 4kT/R (`noise.md`, 5736100) | 0.934 nA rms from 0.1 Hz to 1 MHz, 0.403 nA rms from 10 Hz to 100 kHz; the rppd at 1.0008 times 4kT/R |
| `make record-rejection` | supply rejection from DC to 10 MHz at the three corners (`rejection.md`, 318f649) | −81.6 dB/V at DC at worst (ss_cold), −60.9 dB/V at 1 kHz and +0.8 dB/V at 10 MHz at worst (ff_hot); the base switch's short gate won back most of the loss at 1 to 100 kHz since 4d03797, and the slope legs cost 4 dB of it again (design notes, Supply rejection and Temperature-slope trim) |
| `make record-trimmed` | trimmed accuracy of 200 mismatch samples at each corner, through the model (`trimmed_model.md`, 4463d16, before the OTA and start-up were drawn) | all 600 samples trimmed inside ±5 %; worst 2.699 % at ss_cold. Untrimmed, ff_hot sample 79 reads 20.07 %, one of 600 outside ±20 % at 27 C and 3.3 V, listed in `signoff/pending` |
| `make record-tempco` | tempco of 200 mismatch samples at tt (`tempco.md`, 642b913, before the OTA and start-up were drawn) | worst 44.87 ppm/C, all 200 below 150 ppm/C |
| `make record-mismatch` | untrimmed current at tt with mismatch in one group of devices at a time, 50 samples each, on the schematic netlists of the design (50fdb05) and of the three-gate candidate (229acfb) (`mismatch.md`) | sigma/mean 0.367 % with every group on the design (root sum of squares 0.411 %), largest the core legs at 0.274 %; 0.245 % on the candidate |
| `make production-record` | production trim of samples 1 to 20 at each corner, every block extracted at 54df514 (`production.md`, a918e48) | worst predicted error −0.850 %, worst measured −0.930 % (ss_cold sample 7); all 60 measured errors inside their predicted bands |
| `make production-record TWO_POINT=1` | the two-temperature trim of samples 1 to 20 at each corner, every block extracted at 0666d29 (`production_two_temperature.md`, d862e9e) | all 60 parts within 50 ppm/C after the trim, worst 40.46 ppm/C (ff_hot sample 3), at most 2.98 ppm/C above its prediction; worst measured error at 27 C +0.705 % (ss_cold sample 18); all 60 inside their predicted bands |
| `make record-two-temperature` | the two-temperature trim of 200 mismatch samples at each corner through the model (`two_temperature_model.md`, 28535c4) | all 600 within 50 ppm/C and ±2 %; worst box TC 40.72 ppm/C (ff_hot sample 73), worst error 1.319 % (ff_hot sample 58) over −40 to 100 C, 2.97 to 3.63 V and 1.0 to 2.2 V; slope words 4 to 6 at ss_cold, 18 to 21 at tt, 35 to 40 at ff_hot |
| `make record-slope-study` | the slope word from the 27 C reading alone against the two-temperature word, over the three corners, the crossings' model sections and 20 mismatch samples a corner, schematic (`slope_study.md`, f1e78f3) | two-temperature word: 73 of 73 parts within 50 ppm/C, worst 41.14 ppm/C; one-insertion word: 70 of 73, worst 160.88 ppm/C (ff_hot with rhigh opposed), so it is not offered |

`make plots` runs its own benches with every block extracted and draws the datasheet's curves, each naming its corners and commit.

![Output current after trim against temperature](doc/trimmed_temperature.png)

![Output current after the one-point and the two-temperature trim](doc/slope_trim_temperature.png)

![Error after trim over supply and compliance](doc/trimmed_error.png)

![Output current against trim code](doc/trim_codes.png)

![OTA loop gain and phase](doc/loop_gain.png)

![Start-up after a 10 us supply ramp at tt](doc/startup_waveform.png)

## Layout

Five cells are drawn with the kit's PCells: picoz_core and picoz_array by `layout/picoz_layout.py`, picoz_ota and picoz_startup by `layout/picoz_blocks.py`, and the top cell picoz with its LEF by `layout/picoz_macro.py`. picoz_array holds all 278 mirror, slope and trim units in one common-centroid grid of 31 by 9 places inside a ring of dummies, with the same share of every leg's gate area under each metal and every leg's centroid at the grid centre, but for one: the grid has one centre and two legs of one unit, so bit 0 of the trim takes the centre and bit 0 of the slope the place right of it, 4 um off (the script prints the table and stops when a leg is off). The compensation MIM lies above the grid, not over it. picoz_core has the vn capacitor, the ZTC pair between end dummies and rhigh between dummy strips in one row under the rppd, which is five serpentines in series with a dummy strip on each side. The OTA's input pair is a common-centroid row of ten gates with a dummy at each end.

| cell | size | area | drc, lvs, pex | own rules, worst N+ to tie |
|---|---|---|---|---|
| picoz_core | 119.02 by 50.35 um | 5993 um2 | pass | 11.78 um |
| picoz_array | 139.64 by 224.80 um | 31391 um2 | pass | 3.60 um |
| picoz_ota | 37.44 by 22.39 um | 838 um2 | pass | 6.01 um |
| picoz_startup | 26.22 by 19.08 um | 500 um2 | pass | 4.45 um |
| picoz (the macro) | 155.64 by 331.54 um | 51601 um2 | pass, and lef | 11.78 um |

Areas are from the CI run of a52c3e5, those of picoz_array and picoz from their sign-off runs with the slope legs, and tie distances from `make rules`. In the top cell the array is at the top, the OTA and start-up in a band under it, and the core at the bottom, mirrored so that vr and vn face the OTA. Signals between the blocks run on Metal3 and Metal4, vss and vdd are Metal5 combs, and the vss teeth over the core shield the rppd. GatPoly.nofill and NoMetFiller markers keep the chip's fill off the core and the unit grid.

![picoz layout](doc/picoz_layout.png)

![picoz_core layout](doc/picoz_core_layout.png)

![picoz_array layout](doc/picoz_array_layout.png)

## Commands

| command | what it does |
|---|---|
| `make` | builds every view (the generated array file, the top-level netlist, that netlist opened at pg for the loop and start-up benches, every drawn cell, the macro with its LEF and its schematic) and prints the typical results of every bench |
| `make check` | pytest, the own layout rules, then `signoff run` on each configuration in `signoff/`, then the open items of `signoff/pending`; this is what CI runs |
| `make diagram` | exports the block diagram (needs xvfb-run) |
| `make layout` | draws every cell, the top cell and its LEF (`build/gds/`, `build/lef/picoz.lef`), by `PYTHON_EXE` where it names a Python with the klayout module, else by KLayout |
| `make layout-png` | exports `doc/picoz_layout.png`, `doc/picoz_core_layout.png` and `doc/picoz_array_layout.png` (`layout/layout_png.py`) |
| `make trim-samples` | step_max_pct of the trim bench over 50 mismatch samples at tt |
| `make rules` | the project's own layout rules on every drawn cell and the macro: every N+ area outside an n-well within 20 um of a substrate tie (LU.b), the wide-metal spacings of Metal1 to Metal5 and TopMetal2, and every via from Via1 to TopVia2 wholly inside the two metals it joins |
| `make crossings` | runs the shortest benches once at the crossings that the specification's ranges allow (`benches/crossings.toml`), outside CI, and writes `build/crossings/table.md` |
| `make model-cards` | runs the model bench at tt, ss_cold and ff_hot into `build/model_cards` and writes the fitted cards to `model/picoz_cards.lib` |
| `make record-trimmed` | trimmed accuracy of 200 mismatch samples at each corner through the model, outside CI, into `doc/records/trimmed_model.md` |
| `make production CURRENT=2.2e-6` | trim code, pin word, predicted current and error band of a part measured at code 12, 27 C, 3.3 V and 1.6 V (`picoz/production.py`) |
| `make production CORNER=ss_cold SAMPLE=7` | the same for a part simulated at a locked corner and mismatch seed, then simulated again at its code; `CELLS=FILE` simulates that cell netlist in place of `circuits/` |
| `make production-record` | the production trim of samples 1 to 20 at every locked corner into `doc/records/production.md`; `CELLS=FILE LAYOUT_COMMIT=REV` as for `make production`, with the commit whose layout was extracted |
| `make production CURRENT=A HOT=A [SLOPE_CURRENT=A]` | the two-temperature form: slope word from the 27 C and 90 C readings at code 12 and word 18, then the output code from the 27 C reading at that word (`HOT_TEMP=C` for another hot temperature) |
| `make production TWO_POINT=1 CORNER=C SAMPLE=N` | a simulated part through the whole two-temperature procedure, with the measured figures beside the predictions |
| `make production-record TWO_POINT=1` | the two-temperature trim of samples 1 to 20 at every locked corner into `doc/records/production_two_temperature.md`; `CELLS` and `LAYOUT_COMMIT` as above |
| `make record-two-temperature` | the two-temperature trim of 200 mismatch samples at each corner through the model, outside CI, into `doc/records/two_temperature_model.md` |
| `make record-slope-study` | the slope word from the 27 C reading alone against the two-temperature word, into `doc/records/slope_study.md` |
| `make record-startup` | start-up after supply ramps of 1 us to 10 ms at tt, ss_cold and ff_hot, into `doc/records/startup.md` |
| `make record-dips` | recovery from supply dips to 1.5 V and 0.5 V with 1 us edges, and from the ramps, at the three corners, into `doc/records/dips.md` |
| `make record-noise` | output noise at tt from 0.1 Hz to 1 MHz with the rppd's thermal noise checked against 4kT/R, into `doc/records/noise.md` and `doc/output_noise.png` |
| `make record-rejection` | supply rejection from DC to 10 MHz at the three corners, into `doc/records/rejection.md` and `doc/supply_rejection.png` |
| `make record-tempco` | tempco of 200 mismatch samples at tt, into `doc/records/tempco.md` |
| `make record-mismatch` | untrimmed current's mismatch by device group at tt, on the netlists of the design and of the three-gate candidate, into `doc/records/mismatch.md` |
| `make plots` | runs the trimmed, trim, loop and start-up benches into `build/plots` and draws the datasheet plots in `doc/` (`benches/plots.py`), outside CI; it runs `make layout-png` first |

`.ci/run` installs make and python3-venv, checks that the tools and the kit are there, and runs `make check`, which sets up `build/venv` from `requirements.txt` (numpy, scipy, pytest, klayout, matplotlib) before its first run. On the 8-core machine, the CI run of 3a65b83 on a clean clone beside `../shared` with an empty HOME took 18.1 minutes and 77.9 CPU minutes (user and system time of `.ci/run`), 1085 s of it in `make check`, and pytest passed 667 tests; the CI runs of 4db333f and a1880ea, with the same benches, took 111.9 and 96.8 CPU minutes, so the same benches have taken from 77.9 to 111.9 CPU minutes from run to run. The two-temperature bench, the model bench's slope words and the fifth fault took it from the 67.6 CPU minutes of the CI run of 48218f4, and the slope bench with the 45 more units of the slope legs from the 48.2 of ab70815. The trim bench's code sweep had taken 120 of the 160 CPU minutes before (design notes, Simulation time).

While designing, one bench at one corner is `signoff sim signoff/picoz.toml BENCH --corner tt`.

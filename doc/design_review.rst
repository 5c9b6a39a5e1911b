PICOZ design review
===================

The plan was read against the specification and the kit's model files before any circuit existed, and each finding below was worked as a concrete case. The table keeps, for every finding, the failing case, its severity, the fix, and the run that covers it with what that run showed. Runs named ``make check`` are the whole ``signoff run signoff/picoz.toml`` of the first cut, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R1
     - rppd sized from VGZ/Icore with IDZ just below Icore puts the current 7 to 11 % high and the slope near -180 ppm/C
     - major
     - Size at the tracking point. The ``ztc`` bench prints I_trk and VGS(I_trk), W/L puts I_trk near the core current and R = VGS/I
     - ``ztc`` at tt: VGZ 1.143 V, I_DZ 1.423 uA, I_trk 2.021 uA, VGS 1.245 V. ``function`` at tt: 1.952 uA. ``tempco`` at tt: 27.6 ppm/C (``make check``)
   * - R2
     - A settle time taken as the last exit less the ramp end goes negative for a part that settles during the ramp
     - minor
     - settle_us is zero when the output is inside the band from the ramp end on
     - pytest ``tests/test_measure.py`` (settled before the ramp: exactly 0, exit at 32 us: 22 us). ``startup`` in ``make check``: 4.1 to 12.3 us over the three corners
   * - R3
     - Trim pins driven from 1.2 V logic, left open or at mid-rail leave their legs on
     - minor
     - The port table states the levels and that pins are never left open. Benches drive highs from vdd. No pulls
     - ``trim`` at every corner with highs at vdd: reach and step met (``make check``). ``make crossings`` at effbee6: trim_n4 at 0.5 or 0.75 of vdd turns its leg fully on at tt and ff_hot, as the pin levels state. The model's pins switch at vdd − 0.56 V, from a sweep of trim_n4 at tt with picoz_core and picoz_array extracted (R20)
   * - R4
     - Without a vss port the base leg's held-on switches add a drop to the base units alone
     - minor
     - picoz_trim has vss, and the base switch gate is at vss, sized like the bit switches per unit
     - ``trim`` at tt: step from code 0 to 1 is 1.785 %, as 1/56 predicts. ``trimmed`` at ss_cold with iout at 2.2 V: worst error 1.80 % (``make check``). ``make model-cards`` at f465f4d, extracted: the fitted base weight is 0.823533 at every corner against 56/68 = 0.823529, and trim_prediction reads 0.0005 % at most
   * - R5
     - With rppd paired against the transistors, the untrimmed current spreads about +20.6 % and -16.5 %, so a centre at 2.00 uA fails the ss corner
     - major
     - Centre the typical current between the two corners and hold local sigma/mean to 0.6 %
     - Measured spread +22.9 % and -18.0 %, wider than planned because the loop multiplies a resistor change by 1.5, not 1.2 (``doc/design_notes.md``). Centred at 1.952 uA the corners sit at -20.0 % and +20.0 %. trim_untrimmed is met by 0.01 %, trim_untrimmed_mismatch misses (20.9 %, 48 of 150 samples) and function_corners misses at ff_hot (1.582 uA). Both are pending. ``make production-record`` at ededd63, extracted: all 60 parts of samples 1 to 20 in reach, codes 1 to 2 at ss_cold and 27 to 29 at ff_hot
   * - R6
     - A cascoded vbn leg keeps pc high at zero current, so pulling pg down opens no path and zero current is a DC solution
     - major
     - The vbn leg is an uncascoded PMOS on pg. The start-up pull-up keeps its gate at vss
     - ``function`` starts every node from 0 V on a 10 us ramp: 1.952 uA at tt. ``zero_state`` (``signoff sim signoff/picoz.toml zero_state --corner C``, an operating point with pc and pg at vdd, vbn, vr and vn at 0 V as the guess): 1.952, 2.386 and 1.583 uA at tt, ss_cold and ff_hot, with no transient fallback. ``make crossings`` at effbee6: a 1 ms ramp starts the macro at ss_cold and ff_hot, settled by the ramp's end
   * - R7
     - A start-up that lets go at 10 % of the current needs 90 to 130 us, and a vn sense cannot release late enough at every temperature
     - major
     - Sense vr = I·R with an NMOS, release at 50 to 70 %, unity-gain frequency 200 to 300 kHz
     - ``startup`` in ``make check``: settle 7.3 us at tt, 4.1 to 12.3 us over the corners, injector 3.2e-5 nA at tt at 150 us (``make results``). ``loop``: 205, 361 and 112 kHz at tt, ss_cold and ff_hot. The sense device is 2 um long, not 10 um, because its gate capacitance on vr cost the loop its phase margin (``doc/design_notes.md``). ``make crossings`` at effbee6: ff at -40 C settles in 7.1 us and ss at 100 C in 1.4 us, injector under 2 nA in both
   * - R8
     - The mismatch budget divided the OTA offset by 1.2 V, left out the loop gain on resistor errors and assumed small unit sigma
     - minor
     - Restated budget with 3 um by 10 um units and an OTA offset held to about 2 mV
     - ``mismatch_sigma``, 50 samples at tt: sigma/mean 0.44 % (``make check``)
   * - R9
     - The carries of the trim code keep little margin with 2.3 % units, and trim_step is judged without samples
     - minor
     - Units sized for 1.3 % sigma. ``make trim-samples`` prints step_max_pct for 50 samples
     - ``make trim-samples`` at tt: step_max_pct from 1.761 to 1.839 % over 50 samples, none over 2 %. ``make production-record`` at ededd63, extracted: measured error after trim at most 0.973 % (ss_cold sample 18, code 1, where half a step is 0.88 %), predicted 0.832 %

First cut
---------

The first cut was read as netlists and waveforms and run at tt, ss_cold and ff_hot, at the crossings and at the usual passive pairing. Its core change (an rhigh share in the ZTC source) was then read by one reviewer who had only the specification and the changed part of the plan, and who worked it with the kit's models and decks of its own. Findings R15 to R19 are that reading. Runs named ``signoff run`` below are the CI run of e1b887f, with picoz_core and picoz_array extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R10
     - The paired corners span a current ratio of 1.499 at 27 C, the whole ±20 % window, so 48 of 150 mismatch samples fall outside and ff_hot reads 1.582 uA
     - major
     - A 5 % rhigh share in the ZTC source, the pair re-balanced between the ss and ff slopes, the centre set between the worst samples. Four attempts are recorded in ``doc/design_notes.md``
     - ``trim`` and ``function`` in ``signoff run``: untrimmed 18.54 % at ss_cold and 18.99 % at ff_hot, worst of 150 samples 19.72 %, none outside. function_corners 1.602 to 2.3545 uA. Both rows met. The crossing ss at 100 C reads 2.4106 uA and is listed. ``make record-trimmed``: trimmed accuracy of 200 samples at each corner through the model, all 600 samples trimmed inside ±5 %; worst 1.241, 2.699 and 2.317 % at tt, ss_cold and ff_hot (4463d16, model figures). Its untrimmed figures put ff_hot sample 79 at 20.07 %, one of 600 outside the window, listed in ``signoff/pending``
   * - R11
     - The start-up pull-up carries 3.0 uA at tt, a third of the supply current
     - minor
     - Four 0.3 um by 10 um PMOS in series
     - ``startup`` prints pullup_ua: 0.76, 0.69 and 0.81 uA at tt, ss_cold and ff_hot. Settle 6.0, 5.8 and 4.9 us
   * - R12
     - The output peaks at 4.65 uA after the ramp at tt
     - minor
     - ``startup`` prints peak_ua. The injector is 0.5 um by 1 um, which lowers the peak at ff_hot. A weaker injector, a larger sense device and a larger MIM were tried and none lowered the peak at tt by more than 10 %, because the OTA's slew on pg sets it
     - ``startup``: peak_ua 3.45, 4.96 and 2.03 uA at tt, ss_cold and ff_hot
   * - R13
     - The compliance node sits at 1.6 V while vdd is at 0 V, so iout sinks 80 uA through the output drain junction at the start of every ramp
     - minor
     - The compliance source rises with the supply in the ramp benches
     - ``function`` and ``startup`` at every corner in ``signoff run``, met
   * - R14
     - The design notes gave gm·R near 3 and a loop gain of 1.5 on a resistor change
     - minor
     - ``ztc`` prints gm·V/I at the tracking current and the exponent on R, and the notes quote them
     - ``ztc`` at tt on the first cut: gm·V/I 3.98, exponent 1.336. Now 3.17 and 1.46 (``doc/design_notes.md``)
   * - R15
     - rhigh was given as a share, not as w, l, b and ohms. The plan's 4.5 um of rhigh is 6.8 kOhm, 0.9 % of rppd, and at 25 kOhm with W 0.72 um the ss tempco is 281 ppm/C
     - major
     - rhigh is stated in the netlist and its comment (1 um by 25.6 um, straight, 36.2 kOhm), and W is chosen from the tempco bench in 5 C steps at both paired corners
     - ``tempco`` in ``signoff run``: 33, 170 and 186 ppm/C at tt, ss_cold and ff_hot, met
   * - R16
     - The study's three-temperature box reads up to 12 ppm/C under the 29-point row, and W moves the tempco about 12 ppm/C per 10 nm
     - minor
     - Tempco is quoted only from the 29-point bench, on the extracted core
     - ``core_tempco`` in ``signoff run signoff/picoz_core.toml``: met at every corner, drc, lvs and pex pass
   * - R17
     - The range gain needs rhigh and rppd to move together. The kit's statistical file draws them apart, and with rhigh opposed to rppd the ratio is about 1.63
     - major
     - None inside the trim window, since the locked corners pair every resistor. The opposed cases are crossing runs, listed in ``signoff/pending``
     - ``make crossings``: at effbee6 with rhigh at 1700 ohm/sq against rppd bcs at ss_cold, 2.5095 uA at 27 C (25.5 %), and at 1020 ohm/sq against rppd wcs at ff_hot, 1.5498 uA (22.5 %). Both listed. The production procedure refuses a part outside 1.5543 to 2.4505 uA at code 12 with exit 3 (``tests/test_production.py``)
   * - R18
     - The narrower ZTC device (7.5 um2) raises the core's mismatch, so the chance that all 50 fixed-seed samples stay in the window is about 0.84 at ss_cold and 0.76 at ff_hot
     - major
     - Two devices in series, four times the gate area at the same W/L
     - ``trim`` with 50 samples at every corner in ``signoff run``: sigma/mean 0.42 % at tt, 0.38 % at ss_cold, 0.46 % at ff_hot. Worst sample 19.72 %, met
   * - R19
     - With rhigh the vn impedance rises and the phase margin falls under 55 degrees at tt and ss_cold with the cascodes that the reviewer assumed
     - major
     - With the drawn cascodes and the 5.4 pF MIM the margin at ss_cold was 56.9 degrees, extracted, 1.9 over the limit. The MIM is now 75 um square (8.4 pF), which adds 3.2 degrees and costs no row
     - ``loop`` in ``signoff run``: 60.1, 70.3 and 77.8 degrees at ss_cold, tt and ff_hot, met

Found sound in the same reading: headroom with vr and vn 0.22 V higher at ss_cold, one operating point between 1 pA and 10 uA at every corner, start-up from a 10 us ramp, a left-half-plane zero, rhigh's own mismatch (about 0.1 %) and noise (about 0.3 % of the output noise power), body effect of the source at 50 to 85 mV, and the supply current.

Model and production procedure
------------------------------

Found while the model and the production procedure were built and run at the three corners, with picoz_core and picoz_array extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R20
     - The model switched a leg at half the supply, while the switch's source sits a gate drive below vdd and a pin at 0.75 of vdd turns the leg fully on
     - minor
     - The model's threshold is vdd − 0.56 V with a width of 0.087 V, from a sweep of trim_n4 at tt, 27 C, 3.3 V
     - Sweep of trim_n4 from 0 to 3.3 V: the leg half on at 2.74 V. ``model`` in ``signoff run``: model_agreement met at every corner with the pins at their rails
   * - R21
     - ``choose_code`` clamps at code 0 or 31 and returns an ordinary choice, so the trimmed bench printed a clamped code as a normal trim
     - minor
     - The production command refuses a part that no code brings within half a step (exit 3). The trimmed bench prints "outside trim reach" beside a clamped code
     - ``tests/test_production.py`` (refusals at 1.5 and 2.5 uA), ``tests/test_trimmed.py::test_bench_clamped_code`` (1.5 uA stand-in, code 31 noted)
   * - R22
     - The first circuit fault meant to move a figure of the model, the bit 4 leg generated two units short, drew shorted ports, which a fault run counts as no catch
     - minor
     - The fault ``trim_pins_swapped`` wires bits 0 and 1 to each other's pins. The project row trim_prediction holds the production weight table to the fitted weights within 1 %
     - ``signoff sim signoff/picoz.toml model --corner tt`` on a patched copy at 6bd3f25: error_pct 0.0054 %, prediction_error_pct 1.754 %, trim_prediction missed. The fault check in the CI run of 4d03797: caught by trim_prediction, 1.754 % at every corner

Third review
------------

The design with picoz_core and picoz_array drawn, the model, the production procedure and the datasheet was read as netlists, layout, decks and documents, and run at tt, ss_cold, ff_hot and ss at 100 C. Each finding below was worked as a case and fixed while the rest of the macro was drawn. Runs named ``CI`` are the CI run of a52c3e5, with all four blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R23
     - The MIM and its plates covered the legs' channels unequally (15.5 to 100 %), and the Metal1 drain stubs ran to different depths (2 to 7.5 %)
     - major
     - The MIM lies above the grid's tie ring, every drain stub runs to one depth, and the layout script measures each leg's gate-area centroid and its share under each layer from the placed shapes, prints the table and stops beyond 0.05 um or 1 % of gate area
     - ``make layout``: every leg at 0.000 um, 0 % under MIM, Metal5 and TopMetal1, 7.53 % under Metal1, 26.00 % under Metal2. ``tests/test_layout_matching.py`` draws a plate over one leg and an off centroid, and both are refused
   * - R24
     - No top cell, boundary or abstract; OTA and start-up undrawn; the blocks' pins inside their rings
     - major
     - OTA, start-up and the top cell ``picoz`` drawn, with a boundary, pins on its edge, Metal5 supply straps and a LEF
     - CI, ``signoff/picoz_macro.toml``: drc, lvs, pex and lef pass, macro_function 1.6049 to 2.3584 uA. The fault ``macro_inputs_crossed`` (vr and vn crossed at the OTA) fails lvs
   * - R25
     - Trim pins at vdd − 0.3 V moved the output 5.3 % at ff_hot (10.4 % at code 0): the 0.5 um switches leak
     - major
     - Switches of 0.2 um by 10 um a unit (0.3 um at least); the ``pins`` bench and the project row pin_levels (at most 0.1 %)
     - CI: pin_levels 0.056 % at ff_hot, code 0. Attempts in the design notes, Trim pins
   * - R26
     - ngspice stopped at tt with "timestep too small, trouble with node trim_n4" on fast supply falls and slow ramps
     - major
     - trim_n4 is only the first free node in ngspice's order: tying the pins or changing their drive moves the report and not the stop, and itl4 = 100 stops at the same instants, so Newton fails inside the macro. With the drawn OTA and start-up and gear integration every case runs; the records list any stop as failed
     - ``make record-dips`` at 54df514 and ``make record-startup`` at a918e48: every dip to 1.5 V and 0.5 V and every ramp of 1 us to 10 ms runs and recovers at tt, ss_cold and ff_hot, the longest in 31.6 us after a 1 us ramp at ff_hot
   * - R27
     - DC decks did not check their own operating point, and zero_state reached its state by gmin stepping
     - minor
     - ztc, tempco, trim, pins and loop print their operating-point current and void the run outside 1 to 3 uA. zero_state is a supply sweep up from 1.0 V to 3.63 V and back to 2.97 V, where only the first point may step, held by the project rows zero_state_up and zero_state_down
     - CI: zero_state_up and zero_state_down read 1.606 to 2.359 uA at the three corners, the same on the way up and down, and the sweep's first point (1.0 V) takes the only gmin stepping. Copies of the pins and loop decks with the window at 2.5 to 3 uA voided their runs; the other decks were not tried that way
   * - R28
     - Comments disagreed with sizes (vn capacitor, OTA load), and several sizes had no reason
     - minor
     - Every comment rechecked against its size; the vn capacitor's cgg is 0.84 pF at tt; reasons for the injector, sense, pull-up, tail, pair, load, switches, cascodes and pc generator
     - Read in ``circuits/``; loop in CI after the OTA changed, 71.96 degrees at ss_cold
   * - R29
     - Unity-gain frequency 324 kHz at ss_cold, above the planned 200 to 300 kHz; gain_db read at 10 Hz without saying so
     - minor
     - Tail 1 um by 6 um, which brings ss_cold to 225 kHz with 60 degrees kept against 130 fF more on vr; the figure is gain_10hz_db. The weak-inversion OTA spreads the frequency about 3 to 1 over the corners, so tt (131 kHz) and ff_hot (74 kHz) stay below the window, listed in ``signoff/pending`` with three attempts
     - CI loop: 131, 225 and 74 kHz, phase margin 78.3, 72.0 and 82.8 degrees
   * - R30
     - model_agreement was scored on the fit's own grid; the model's supply current had no supply term, drew 5.43 uA from 0 V, and the model had no output drain diode
     - major
     - Scored at codes 0, 15, 16, 31 and the production code, −37.5 to 97.5 C, 3.135 and 3.465 V, 1.05 and 2.15 V; supply current compared (supply_error_pct); supply slope and temperature terms for the bias, fades below 2.97 V, and the drain diode fitted at vdd = 0
     - CI model: error_pct 0.0079 % at ff_hot, supply_error_pct 0.088 % at ff_hot. The reverse channel current at 0.2 to 1 V of supply is left out and listed
   * - R31
     - 2.0 typed as amps was called out of reach (exit 3); the reach printed as 1.5543 to 2.4505 uA refused 2.4505e-6; the predicted error was the rounding only
     - minor
     - A reading outside 0.5 to 5 uA is bad input (exit 2, its own message); the reach printed to 1 pA, rounded inwards (1.554286 to 2.450450 uA); a band of ±0.25 % for the legs' mismatch and a range from the model cards over conditions
     - ``tests/test_production.py``: 2.0 and 2e-3 exit 2, both printed reach ends accepted, the band and range of a known reading
   * - R32
     - The production record named a machine path as its view, with no date or layout commit
     - minor
     - Every record names paths relative to the repository, its date, its commit and its view; ``make production-record`` takes LAYOUT_COMMIT with CELLS
     - ``tests/test_production.py`` and ``tests/test_records.py`` on the writers. ``make production-record`` at a918e48 wrote ``doc/records/production.md`` with its date, the view build/model_cards/spec/model/tt/cells.spice and the layout commit 54df514
   * - R33
     - The datasheet had no electrical characteristics over corners, no ratings, no supply rejection or noise, no outline or pin map and no application notes
     - minor
     - Those sections, each figure naming its run; records of noise and supply rejection with curves
     - ``make record-noise`` at a918e48: 1.165 nA rms from 0.1 Hz to 1 MHz at tt, rppd at 1.0008 times 4kT/R. ``make record-rejection`` at a918e48: −72.8 dB/V at DC at worst, +17.3 dB/V at 10 MHz
   * - R34
     - No dummies at the ZTC pair or the resistors, two return points for the resistors, no fill exclusion, nothing over the rppd, ``make rules`` not depending on the GDS
     - minor
     - End dummies (off, on vss) beside the ZTC pair, dummy strips 1 um beside the rppd stack and rhigh, rppd's vss end routed to rhigh's on Metal3 as one return point, GatPoly.nofill and NoMetFiller markers, a Metal5 vss shield over the rppd, and ``make rules`` on the GDS files
     - CI: picoz_core drc, lvs and pex pass, core_tempco 185.75 ppm/C at ff_hot. ``make rules`` passes on all five cells

Plan review of the whole macro
------------------------------

The plan's section on the whole macro was read by one reviewer with only the specification and the plan. R35, R36, R38 and R39 concern the slope trim, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R37
     - No configuration saw the rppd shield or the routes between the blocks; a Metal1 shield adds about 0.35 pF to the rppd and takes ss_cold under 55 degrees
     - major
     - The shield is Metal5 strips of at most 12 um; its load on the rppd body, which extraction cannot see, counted from the kit's Metal5-to-poly values; the routes' capacitance from the macro's extraction is a subcircuit of loads in the top netlist that ``signoff/picoz.toml`` simulates
     - Shield load 55.8 fF (61.8 fF at high capacitance). Loop at ss_cold with 61.8 fF lumped on vr beside the plain run: 67.74 against 71.96 degrees. Route loads 24.9 fF on vr, 16.4 fF on vn, 11.5 fF on pg, 19.6 fF on vbn
   * - R40
     - The loop view lumped the rppd's capacitance at vr, about 5 degrees pessimistic
     - minor
     - rppd drawn as five serpentines in series, so the extracted netlist spreads its capacitance
     - CI: picoz_core lvs passes with the five pieces merged; loop 71.96 degrees at ss_cold

Fourth review and plan review of the matching margin
----------------------------------------------------

The whole macro was read at 50fdb05, and the plan's section on the matching margin by one reviewer with only the specification, the plan and the landed netlists. The matching change was built as a candidate and not adopted (design notes, Matching), so most rows below stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R41
     - trim_untrimmed_mismatch missed by ss_cold sample 39; sigma/mean 0.46 to 0.54 % leaves 2.2 to 2.6 sigma inside the window
     - major
     - Strong-inversion units, the OTA pair four times larger, a long OTA load and a four-gate ZTC device, for sigma/mean of 0.25 % or less. Built as a candidate (d97787e) and not adopted: on this ngspice and the kit's PSP103, ``make check`` with its units would take about 170 to 220 CPU minutes against the budget of 120
     - ``make record-mismatch``: sigma/mean at tt 0.367 % on the design and 0.245 % on the candidate (schematic, 50 samples). CI of 85172ad: trim_untrimmed_mismatch missed at 20.58 % (ss_cold sample 39); CI of 3295c5e, a new draw after the array's redraw: met at 19.80 %, 2.9 sigma at ss_cold, short of the target
   * - R42
     - ``make check`` took 160 CPU minutes, 120 of them in the trim bench, whose code sweep fell back to gmin stepping at 27 of 32 codes
     - major
     - The trim bench holds iout while the code steps and reads it released, from code 31 down; the model bench's code sweep does the same; rshunt at 10 TOhm in place of 1 TOhm, which loaded pg through every unit's internal gate node
     - One run at tt before and after, for every bench (design notes, Simulation time). The CI time of ``make check`` is in the README
   * - R43
     - Supply rejection at 10 and 100 kHz about three times worse than at 4d03797
     - minor
     - Cause found: the trim switches of 53493e6 hold four times the gate area, and vdd ripple drives current through it out of the output. The base switch is now 1.12 um by 1 um, the bit switches' W/L a unit on a 1 um gate
     - The rejection bench at 4d03797, 53493e6, da178b8 and 50fdb05, and one change at a time on the deck of 50fdb05 (design notes, Supply rejection). ``make record-rejection`` at 111f61c: −66.5 dB/V at 1 kHz and −26.6 dB/V at 100 kHz at tt, against −54.1 and −14.4 before
   * - R44
     - Four 3.2 um ZTC gates sit 21 mV lower in VGS than two 1.6 um ones, and ff_hot falls out of the window
     - major
     - rppd re-centred with the larger gate
     - Candidate only: rppd pieces of 109.56 um (714 kOhm), 1.9633 uA at tt on the schematic; the corners were not re-centred
   * - R45
     - Without the MIM the unit gates hold about 23 pF on pg, the unity-gain frequency falls and start-up may slow past 50 us
     - major
     - MIM out, tail kept; 60 degrees, the mirror pole three times the unity-gain frequency at ss_cold, start-up within 40 us
     - Candidate only: ota_phase_margin 76.7, 70.3 and 81.1 degrees with the OTA extracted; start-up 31.8 us at tt with the array extracted; the other corners not run
   * - R46
     - Every series gate is a device of its own, so the benches slow by about 3.7
     - medium
     - Time the benches on the new array before it is drawn
     - Candidate: trim 159 s a run on the schematic and 372 s with the array extracted, start-up 1046 s, against 11 and 19 s. Most of it is numerical: no Newton limiting in the kit's PSP103, and Sparse 1.3 filling the array's matrix. With KLU and the code ramped in steps of 1/64, 99.8 s and 53.6 s extracted. With the bit legs steered and the codes in Gray order in a transient, 36 s on the schematic, the best found (design notes, Budget of the three-gate units)
   * - R47
     - An OTA load of gm/Id 8 /V would be too narrow to pull pg out of the high-current state
     - medium
     - Load at W/L 0.19 with a longer gate, 13.4 um2
     - Candidate only: drawn and passing drc, lvs and pex. The same load on today's one-gate units leaves a DC state at 62 to 101 uA at every corner (zero_state and loop, schematic), so the load's W/L goes with the units
   * - R48
     - The unit's sigma left out the kit's width error and the drain-side gate's weight
     - minor
     - Budget corrected
     - ``tools/unit_study.py 3x1x10``: leg-ratio sigma 0.114, 0.123 and 0.107 % at tt, ss and ff

Review of the sized slope trim
------------------------------

The slope trim as first sized (a fixed part of 55 ZTC-leg units and five bits of 1 to 16 units, nominal word 13) was read before it was drawn by one reviewer with only the specification, the plan's section on the slope trim and the netlists, and worked on the schematic with route loads at tt, ss_cold and ff_hot with decks of its own. Runs named ``slope bench`` below are ``signoff sim signoff/picoz.toml slope --corner tt,ss_cold,ff_hot --samples 0 --schematic`` on the fixed design.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R49
     - Five bits of one unit reach 55 to 86 units, but ff_hot's box TC still falls at word 31 (41 ppm/C) and bottoms at 88 units (35.0 ppm/C), while ss_cold's best is word 0 (55 units). The corners alone need 33 steps, and mismatch moves each by one or two units: of 12 ff_hot samples every one picked word 31, and one read 51.1 ppm/C there
     - major
     - A sixth bit of 32 units on a new pin slope_n5 and a fixed part of 50 units: 50 to 113 units in steps of one, nominal word 18 (68 units). A step of two units on five pins was the other choice, and was not taken because it doubles the half-step error
     - Slope bench at cc5d2d3: best word 19 at tt (28.72 ppm/C), 5 at ss_cold (24.82), 38 at ff_hot (35.03, 88 units); project row slope_reach, met on the schematic
   * - R50
     - ``benches/pins.sp`` still instanced the top level with the trim pins alone, so the pins row could not run, and the slope pins were never held at their port levels. An operating point solved afresh with the pins at vdd − 0.3 V and 0.3 V did not converge at tt
     - medium
     - The pins bench drives the slope pins too, at output codes 0, 12 and 31 with the nominal word and at words 0 and 63 with code 12, and sweeps the level from the rails to the port levels
     - ``signoff sim signoff/picoz.toml pins --schematic``: pin_shift_pct 0.098 % at ff_hot (word 0) with the slope switches at the trim switches' W/L a unit, 0.075 % with half of it

Found sound in the same reading: headroom at ss_cold with every bit on (with the switches over their cascodes, 61 mV across the largest switch and 0.17 V over VDSAT for its units; with the switches later moved under their cascodes, 0.23 V for every unit and 0.48 V for the cascodes), switched units within 0.05 % of fixed ones (within 1e-6 after that move), the current rising 0.61 to 0.75 % a word towards 2 uA at each corner, phase margin 70.5 to 84.7 degrees and start-up within 27.7 us at words 0 and 31 of the first sizing (70.9 to 85.5 degrees and 32.9 us at words 0 and 63 in the landed design, ``signoff sim ... --at slope=0,63 --schematic`` at cc5d2d3), no zero-current state at the extreme words, the core ratio's mismatch unchanged at the nominal word, the optimum inside the range with rhigh drawn opposite to rppd, and supply current of 9.3 uA at most at tt. Not covered in that reading: extracted netlists, more than 12 mismatch seeds a corner, and the procedure's pick from the fitted curves.

After that reading the slope switches were moved under their cascodes, between each cascode and vn, because over their cascodes their gates carried supply ripple into vn as the base switch's had (R43): on the schematic at tt the rejection at 1 kHz went from −68.1 to −71.3 dB/V (design notes, Temperature-slope trim).

Reading of the documents at 5736100
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R51
     - ff_hot's untrimmed minimum read as safe with mismatch; noise, loop and start-up figures from before the slope legs
     - minor
     - The miss stated at 100 C and 3.63 V; present figures
     - ``make record-noise`` at 5736100: 0.934 nA rms

Reading of the drawn rules at d21cffc
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 38

   * - id
     - failing case
     - severity
     - fix
     - test or run, and what it showed
   * - R52
     - TV1.c in picoz_array and the macro: the TopVia1 to the MIM's top plate, 0.42 um, on a 0.40 um Metal5 pad. Sign-off's drc passed it, because the kit's enclosure rule measures only via edges inside the metal
     - major
     - A 0.62 um Metal5 pad under the TopVia1; ``make rules`` checks every via wholly inside the two metals it joins
     - The kit's ``run_drc.py`` with its topvia1 table passes the old array and the new one. ``make rules`` on the five cells finds the old TopVia1 in picoz_array and picoz and none in the new layout; ``tests/test_rules.py`` draws three vias it must refuse

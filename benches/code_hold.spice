* PICOZ DC benches: output hold for code sweeps
* A bit that turns on with iout free swings iout in the first Newton steps, and ngspice then falls back to gmin stepping (27 of 32 codes at tt). So a code sweep holds iout to the compliance node by 1 Ohm while the code steps (vrelease 0), reads it released (1) and holds it again (2). Released, the hold carries no current, and vrelease rests there.
vrelease release 0 1
bhold iout compliance i = abs(1 - v(release)) * (v(iout) - v(compliance))

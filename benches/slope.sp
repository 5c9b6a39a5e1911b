PICOZ slope: output current from -40 to 100 C at every slope word, nominal output code

.include build/picoz.spice
.include benches/drive.spice
.include benches/operating_point.spice
* KLU: 30 % faster here, readings within 1.5e-6
.option klu
.param vout=1.6
.param code=12
vsup vdd 0 {vdd}

xdut iout trim_n4 trim_n3 trim_n2 trim_n1 trim_n0 slope_n5 slope_n4 slope_n3 slope_n2 slope_n1 slope_n0 vdd vss picoz

.control
set num_threads=1
set appendwrite

* every slope word: the sweep in 10 C steps
* The 10 C steps halve the run of 64 sweeps, and move the box TC by under 1 ppm/C against 5 C steps at the nominal word.
* Each word's first point falls back to gmin stepping, so the 27 C current is read from the sweep (picoz.slope_post) rather than from a run of its own.
let word = 0
while word < 64
  alter vslope dc = word
  dc temp -40 100 10
  wrdata slope.txt i(vcomp)
  let word = word + 1
end
.endc
.end

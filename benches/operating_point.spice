* PICOZ DC benches: convergence aid for the operating point
* The self-biased loop and the floating switch and cascode nodes of off bit legs defeat gmin and source stepping, and ngspice then falls back to an unsettled transient operating point (5.1 uA at tt).
* 1 TOhm from every node costs at most 3.6 pA. The transient benches go without it, so that the injector current is read clean.
.option rshunt=1e12

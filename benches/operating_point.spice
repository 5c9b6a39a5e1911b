* PICOZ DC benches: convergence aid for the operating point
* The self-biased loop and the floating switch and cascode nodes of off bit legs defeat gmin and source stepping, and ngspice then falls back to an unsettled transient operating point (5.1 uA at tt).
* ngspice puts rshunt on every node, the seven internal nodes of each PSP device included, so it also loads the internal gate node of every mirror unit from pg. At 1 TOhm the 233 unit gates drew 0.6 nA out of pg, which moved the OTA input by 0.4 mV and the output by 0.04 % (tt), and code steps at ff still fell back to gmin stepping. At 10 TOhm the load is 60 pA, 0.04 mV at the OTA input and 0.004 % of the output. At 100 TOhm the operating point of the model bench at ss_cold with the supply at 0 V fell back to a transient one.
* The transient benches go without it, so that the injector current is read clean.
.option rshunt=1e13

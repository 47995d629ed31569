* GATE-AND-BULK BOOTSTRAPPED SAMPLER
.subckt sampler INP INN OUTP OUTN VWB PHI1 VDDA VSSA
xcore INP INN OUTP OUTN AP AN GP GN WP WN BP BN KB SB HR PB D VDDA VSSA sampler_core
xboost AP AN GP GN WP WN BP BN KB VWB PHI1 HR PB D SB VDDA VSSA booster
.ends sampler

* GATE-ONLY COMPARISON
* The switch well sits at VDDA; everything else matches the sampler above.
.subckt sampler_gate_only INP INN OUTP OUTN VWB PHI1 VDDA VSSA
xcore INP INN OUTP OUTN AP AN GP GN WP WN BP BN KB SB HR PB D VDDA VSSA sampler_core_gate_only
xboost AP AN GP GN WP WN BP BN KB VWB PHI1 HR PB D SB VDDA VSSA booster
.ends sampler_gate_only

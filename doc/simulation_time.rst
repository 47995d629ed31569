Simulation time of the whole macro
==================================

The plan budgeted 500 time points a clock and 750 devices for the whole macro, about 14 minutes of one core for the 240 clocks of the modulator bench. The macro as built has 938 MOS devices and 224 cap_cmim units. 526 of the MOS devices belong to the 46 standard cells of the sequencer, which are simulated as the kit's transistor netlists even though most of them are idle after READY.

Measured on one thread at tt, with method=gear and reltol=1e-4:

- a 10-clock run of the wake-up deck took 709 points a clock and about 22 s a clock,
- the full wake-up bench (42 clocks) took 927 points a clock and 1154 s, about 27 s a clock,
- the modulator bench (244 clocks) therefore takes close to two hours at each corner.

A run with reltol=1e-3 was tried to save time. It stopped at 1.18 us with a time step too small on the VREF node, so every deck keeps reltol=1e-4.

Because the three modulator runs are the long pole, CI takes about two hours of wall time on 8 cores against the aim of 30 minutes. The remedies left are a lighter sequencer (fewer flops with reset) and a shorter wake-up count inside the 64-clock limit, which would shorten every whole-macro bench.

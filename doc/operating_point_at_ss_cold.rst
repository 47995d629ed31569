Operating point of the whole macro at ss_cold
=============================================

The whole macro has no DC operating point that ngspice finds at ss_cold. Gmin stepping and source stepping both failed, and the transient's own start stopped at its first time point with a time step too small on the VREF node, so the modulator bench gave no figure at that corner.

Many nodes of a switched-capacitor circuit have no DC path once the phases are parked: capacitor plates, virtual grounds and the booster's pumped nodes. At -40 C the junction leakage that would otherwise define them is too small to help the solver. Every simulation now has `rshunt=1e12` in the sign-off configuration's ngspice options, which puts 1 Tohm from every node to ground. That adds about 1 pA a node, far below any figure of the specification, and with it the operating point converges by gmin stepping.

A second failure looked alike but was in the benches. With the VREF pin fed through 2 ohm and loaded only by about 40 fF of wiring and switch drains, its time constant was 80 fs. Runs stopped with a time step too small on that node at random instants (1.2 us with reltol=1e-3 at tt, 2.6 us at ss_cold and 4.6 us at tt after the OTA changes). The whole-macro benches now decouple VREF with 1 nF at the pin, as a board would. With it a 3.2 us run at ss_cold passed the instant where the same deck had stopped.

A third case was the input itself. With INP and INN both at exactly 0.40 V the circuit is perfectly symmetric, the comparator and the SR latch have no preferred state, and the wake-up deck found no operating point at ss_cold (the same deck with 0.50 and 0.30 V converged at once). The wake-up and power-down-with-stopped-clock decks now hold the input at +0.25 FS, as the modulator bench does.

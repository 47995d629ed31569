Operating point of the whole macro at ss_cold
=============================================

The whole macro has no DC operating point that ngspice finds at ss_cold. Gmin stepping and source stepping both failed, and the transient's own start stopped at its first time point with a time step too small on the VREF node, so the modulator bench gave no figure at that corner.

Many nodes of a switched-capacitor circuit have no DC path once the phases are parked: capacitor plates, virtual grounds and the booster's pumped nodes. At -40 C the junction leakage that would otherwise define them is too small to help the solver. Every simulation now has `rshunt=1e12` in the sign-off configuration's ngspice options, which puts 1 Tohm from every node to ground. That adds about 1 pA a node, far below any figure of the specification, and with it the operating point converges by gmin stepping.

A second failure looked alike but was in the benches. With the VREF pin fed through 2 ohm and loaded only by about 40 fF of wiring and switch drains, its time constant was 80 fs. Runs stopped with a time step too small on that node at random instants (1.2 us with reltol=1e-3 at tt, 2.6 us at ss_cold and 4.6 us at tt after the OTA changes). The whole-macro benches now decouple VREF with 1 nF at the pin, as a board would. With it a 3.2 us run at ss_cold passed the instant where the same deck had stopped.

A third case was the input itself. With INP and INN both at exactly 0.40 V the circuit is perfectly symmetric, the comparator and the SR latch have no preferred state, and the wake-up deck found no operating point at ss_cold (the same deck with 0.50 and 0.30 V converged at once). The wake-up and power-down-with-stopped-clock decks were then given the input at +0.25 FS, as the modulator bench has.

The decoupling did not end the problem. In the CI run of 2026-12-25 the modulator bench stopped at 26.6 us (clock 136 of 244) at ss_cold and at 36.2 us (clock 185) at tt, both times with a time step too small on VREF, so function_typical, function_corners and power have no figure at those corners. The clocks after READY that were simulated give a ones density of 0.6395 at tt (147 clocks) and 0.643 at ss_cold (98 clocks), and 0.805 mW of supply power at tt, so the loop itself works. The stall is still to be traced. The DAC's 40 um reference switches meet VREF at every edge of phase 2, and the next thing to try is a series resistance of a few ohms in each DAC reference path, as the routing will have anyway.

The sampler bench had the same failure at ss_cold on commits cbeeeb7 and a955e05. Gmin stepping, source stepping and the transient's own start all failed, with a time step too small on INP. The deck still failed with the sampler removed, and converged at once with ideal phase sources in place of the clock generator, so the clock generator with its loads is the part without an operating point (its own bench was not rerun at ss_cold). The deck also converged with every supply, reference and EN ramped from 0 V over 20 ns, where no operating point is needed. The sampler bench now starts that way at every corner, and its figures are read from clock 8 on.

Whole-macro decks on the reworked clock generator
-------------------------------------------------

In the CI run on b6e7b4c (2026-12-25, schematic) the wakeup, powerdown and powerdown_stopped decks found no operating point at ss_cold, each with a time step too small on VREF at the initial time point, and the wakeup deck at tt stopped with a time step too small on VREF at 5.30 us. The modulator bench, whose segments start from its own saved states, converged at every corner in the same run. The three decks now start with every source at 0 V, ramped to its level over 20 ns with PD high (benches/macro_sources.spice, ramp_from=0), so the first operating point is the one with everything off. The modulator bench keeps its sources constant, because its later segments start from saved states. With the ramp the three decks ran to the end at tt and ss_cold (`signoff sim signoff/tisma.toml wakeup powerdown powerdown_stopped --corner tt,ss_cold --samples 0` on 9585f51, 2026-12-25, schematic). powerdown_current was 0.405 uA at tt and 0.283 uA at ss_cold, and powerdown_clock_stopped 0.092 uA and 0.007 uA.

The wake-up deck then ran through but showed a fault of the circuit, OTA common modes still moving at READY, described in "Common-mode start-up of the OTAs". With that mended, a 62-clock run at ss_cold stopped with a time step too small on IBIAS at 11.17 us, in the first clock after READY once the loop ran, so the deck was cut to end half a clock after READY, since nothing later was read. The wake-up deck had no restart from simulated points. It has since been retired, and the wake-up rows are read from the modulator bench, which restarts from simulated points (note "Common-mode start-up of the OTAs").

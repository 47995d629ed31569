Simulation time of the whole macro
==================================

The plan budgeted 500 time points a clock and 750 devices for the whole macro, about 14 minutes of one core for the 240 clocks of the modulator bench. The macro as built has 938 MOS devices and 224 cap_cmim units. 526 of the MOS devices belong to the 46 standard cells of the sequencer, which are simulated as the kit's transistor netlists even though most of them are idle after READY.

Points a clock
--------------

We ran the first 12 clocks of the modulator deck at tt on one thread with several settings (2026-12-25). Points a clock are counted over clocks 6 to 11, where the clock generator runs.

.. list-table::
   :header-rows: 1

   * - Settings
     - Points a clock
     - CPU for 12 clocks
   * - gear, reltol=1e-4, tmax 1 ns (first CI run)
     - 996
     - 298 s
   * - the same with KLU
     - 996
     - 251 s
   * - reltol=3e-4, tmax 5 ns, KLU
     - 626
     - 169 s
   * - reltol=5e-4, tmax 10 ns, KLU
     - 505
     - 149 s
   * - reltol=1e-3, tmax 5 ns, KLU
     - 350
     - 129 s

The bench itself runs reltol=1e-3 with the default Sparse solver and tmax 10 ns; its points a clock were not counted separately. Every run in this note is of the schematic.

About 40 % of the points fall in the first 20 ns of each clock and 30 % around the falling CLK edge, where the clock generator, the comparator and the sequencer switch. Between the edges the step is held by tmax.

Stalled runs
------------

With reltol=1e-4 the first CI run stopped with a time step too small at 36.2 us at tt and 26.6 us at ss_cold. Looser tolerances stall sooner in single runs of the bench deck (2026-12-25): reltol=5e-4 stopped at 10.2 us at tt and 4.0 us at ss_cold, reltol=3e-4 at 4.0 us at tt and 8.0 us at ss_cold. The stalls fall shortly after CLK edges and at comparator strobes, at no fixed clock, and ngspice names a different node each time (VREF, VWB, IBIAS, RST). Changing the VREF feed (2 ohm with 1 nF, 10 ohm with 20 pF, an ideal source) or adding 1 pF at IBIAS only moved them, and at ss_cold the 1 pF at IBIAS cost the Sparse solver its operating point. Every stall leaves the time step at about 1e-20 s, so we read them as Newton failures that no smaller step cures. The cause inside the models was not found.

KLU was dropped. With it, runs stopped with singular matrices at sequencer and resistor nodes, and the kit's own ngspice start-up file warns that KLU does not yet work for every simulation.

The modulator bench therefore restarts a stalled run. Every node is saved on a grid of 40 points a clock (`.options interp`). When ngspice stalls, the bench takes the full state at the grid point three quarters into the clock before the stall, while CLK is low, and starts a new segment from it with every node as an initial condition. A stall within a clock of a segment's start repeats that segment from the same state. Each segment takes the next reltol of the list 1e-3, 7e-4, 1.4e-3 and 5e-4, so a repeat takes another path. The bench allows 20 restarts and prints how many it took. Supply charge is integrated by two current-controlled sources into 10 nF, so the power figure does not depend on the output grid.

At ss_cold the run stalls about every 1.6 us. The run with `signoff sim signoff/tisma.toml modulator` (2026-12-25) stalled for the 21st time at 32.8 us of 46.9 us, and once a state at 10.0 us stalled again under all four tolerances before a fresh segment passed it, so ss_cold exceeds the 20 restarts and gives no figure. It stays on the pending list until the cause of the stalls is found.

A 46-clock run at tt with one forced restart at clock 38.75 gave the same bits after READY as the run without it, and 0.8086 mW against 0.8088 mW (reltol=5e-4, 2026-12-25).

CI time
-------

The signoff run starts the sampler runs first, so the modulator runs begin about 20 minutes in. The modulator bench is the long pole at 70 to 80 minutes a corner, and the CI run on 6ae28db took 99 minutes on 8 cores (460 CPU minutes) against the aim of 30 minutes and the 120-minute limit of the project's CI. The remedies left are a lighter sequencer (fewer flops with reset) and a shorter wake-up count inside the 64-clock limit, which would shorten every whole-macro bench.

Power-down with the clock stopped
=================================

A host that duty-cycles Tisma will often stop CLK in the same cycle that it raises PD. In the first plan PD reached the bias enable only through two clocked synchroniser flops, so without a further clock edge the bias and both OTAs stayed on, about 490 uA against the 5 uA limit.

The sequencer now lets PD set the synchroniser and clear every counting flop asynchronously, so power-down needs no clock. Only the release of PD is synchronised, which keeps the wake-up count exact.

The case is kept as a row of the project's configuration, powerdown_clock_stopped, with its own bench. The bench runs the macro for eight clocks, raises PD as the last one falls and holds CLK low from then on. The analog power-down was low (bias on) before PD rose, and the supply current 1.5 to 2.5 us later was 0.084 uA at tt and 0.0067 uA at ss_cold, so the sequencer's part of the case holds. At ff_hot the same bench gave 331 uA on the first circuit, drawn by the sampler once its phases had parked (schematic, `signoff sim signoff/tisma.toml powerdown_stopped` on 2026-12-25, repeated by the CI run on 6ae28db).

The bench's clock is a PWL of eight cycles. A first version gated a PULSE source with a behavioural source, and at ss_cold ngspice found no operating point for it.

The ff_hot current was traced to the reset of HG, the gate of the sampler's plate switches. With the phases parked in hold, HG stayed at 1.17 V because the slow pull-down stack could not overturn MGP, which still tied HG to H, so the switches that HG drives conducted against the hold pull-downs.

The reset now turns MGP off before the pull-down acts, and the pull-down takes the local phi1b, which is high in hold and in power-down. Since PD can rise at any point of the clock, both power-down benches run two cases: PD rising as CLK falls at the end of phase 1, and PD rising 50 ns into phase 1 (in the stopped-clock bench CLK then stays high). Each case prints the time PD crossed 0.5 V and phi1 at that instant, and idd_ua is the larger of the two.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Corner
     - PD at CLK fall (uA)
     - PD in phase 1 (uA)
   * - powerdown
     - cbeeeb7
     - ff_hot
     - 2.415
     - 2.414
   * - powerdown
     - 7538e73
     - ff_hot
     - 2.418
     - 2.417
   * - powerdown_stopped
     - 7538e73
     - ff_hot
     - 76.00
     - 75.99
   * - powerdown_stopped
     - 7538e73 with the keeper below
     - ff_hot
     - 2.039
     - 2.034

On cbeeeb7 MGP was turned off by a PMOS from VDDA to HC on a phase delayed from phi1, and commit a955e05 replaced it with the kick described in "Order of the sampler's switches at the end of track". In every case phi1 was high (1.32 V) as PD rose. The runs are `signoff sim signoff/tisma.toml powerdown --corner ff_hot` and `signoff sim signoff/tisma.toml powerdown_stopped --corner ff_hot` on the schematic, 2026-12-25.

With the clock stopped the sampler's supply is now quiet (0.60 uA on VDDA in both cases), but on 7538e73 VDDD drew 75.4 uA at ff_hot whether CLK stopped low or high, against 1.8 uA on VDDD with the clock running.

Design failure: a stack keeper fighting the gated clock
-------------------------------------------------------

Each gated clock of the clock generator is a three-input NOR whose PMOS stack runs from VDDD through the CLK (or its inverse) device, the enable flip-flop's enqb device and the enb device to the output. Every node of the stack had a keeper to the output, and the one on the lower node (cg_y, cgb_y) was gated by enb. With the clock stopped in power-down, EN is low at once but the enable flip-flop still holds enq high until a falling CLK edge, so the two upper PMOS were on while the keeper joined their node to the low output. The last state of every node, read from a saved run of the powerdown_stopped deck at ff_hot (PD at the CLK fall), showed cgb_y at 1.04 V and cgb at 0.21 V.

The keeper on the lower node now follows enqb, the middle input, so it conducts only when the path above the node is open. The same deck then gives 2.039 and 2.034 uA at ff_hot (1.40 uA of it on VDDD), and the clockgen bench gives the same phase edges as before (`signoff sim signoff/tisma.toml powerdown_stopped --corner ff_hot -j 1` and `signoff sim signoff/tisma.toml clockgen --corner tt,ss_cold,ff_hot --samples 0 -j 1`, schematic, 2026-12-25).

How the benches run
-------------------

Both power-down rows now come from one command bench, benches/powerdown.tcl, run as `powerdown.tcl running` (bench powerdown) or `powerdown.tcl stopped` (bench powerdown_stopped). The whole-macro decks evaluated the sequencer's 46 standard cells at every time step although they sat idle, and most of a run's CPU went there. The cases, the PD instants, the clock waveforms and the printed checks are those of the old decks.

Each case is two ngspice runs:

- The analog core (modulator_core) on transistors with the sequencer's gate-level netlist in Icarus through d_cosim, as in the modulator bench. Every source ramps from 0 V over 20 ns with PD high, as before, and the kit cells between Icarus and the core ramp with them from a supply of their own.
- The sequencer's transistor netlist alone (macro::sequencer_deck) with the same CLK and PD, D held at the level the core left it, and the core deck's longest time step (1 ns with the clock running, 2 ns with it stopped).

The current of a case is the sum of:

- VDDA and VDDD of the core deck,
- the current that the core draws from the sequencer's high outputs (RST and PDA in power-down), read through a 0 V source on each output,
- VDDD of the sequencer's own deck over the same window.

The bridge cells' supply is not counted, so the sequencer's output cells are counted once, in its own deck. A low output sinks its load current to VSSD, and the core's supplies already count it. The bench prints the core's current (core_ua), the sequencer's (sequencer_ua, with the load on its outputs as sequencer_load_ua) and their sum for each case, and idd_ua is the larger case as before.

We did not expect the load on the outputs. At ff_hot the core draws 0.509 uA from RST and PDA, 0.454 uA of it on RST, which drives the gates of the OTAs' reset switches (0.054 uA at tt, 0.0045 uA at ss_cold). In the whole macro this current came from VDDD through the sequencer's output cells, and a first version of the bench that left it out read 1.980 uA at ff_hot against 2.482 uA. The old powerdown deck with the sequencer on a supply of its own (PD at the CLK fall, ff_hot) gave 0.6599 uA on VDDA, 0.6193 uA on the core's VDDD and 1.2029 uA for the sequencer, where its deck alone gives 0.6964 uA. Both were run by hand with ngspice on the circuit of ed8193e (2026-12-26, schematic).

macro::sequencer_deck took steps of up to 10 ns. With the clock running it then read 0.6988 uA at ff_hot against 0.6964 uA with 1 ns steps, and two single clocks (13 and 27) differed by 1.0 % against 0.1 %. It now takes the longest step as an optional last argument, 10 ns by default, so the modulator bench is unchanged.

The bench's command in signoff/tisma.toml starts with `nice -n 19`, so that the whole-macro modulator runs keep their cores when CI starts every run at once. At that priority a run gets almost no CPU while eight or more other runs are busy, so its time-out is 120 minutes, longer than the whole of CI. This was not tried in a CI run.

Record length
~~~~~~~~~~~~~

We first ran both modes with the old records (28 clocks, and 4 us with the clock stopped) and printed the mean current of the core deck (its supplies and the load on the sequencer's outputs) over every clock after PD rose, or every 0.25 us with the clock stopped. Single clocks scattered by about 0.1 % at ff_hot and 0.3 % at tt and ss_cold once settled. The mean over clocks 18 to 22 was within 0.2 % of the old window's at every corner and case (0.1795 against 0.1792 uA at tt, 0.0881 against 0.0881 uA at ss_cold, 1.7908 against 1.7904 uA at ff_hot, PD at the CLK fall), and the mean over clocks 14 to 18 within 0.7 %. With the clock stopped the mean over 3 to 3.5 us was within 0.0001 uA of the old window's at every corner (0.1 % at tt and ff_hot, 1.6 % of 0.006 uA at ss_cold). The records were shortened to match.

.. list-table::
   :header-rows: 1

   * - Bench
     - Old record
     - Old window
     - Record
     - Windows
   * - powerdown
     - 28 clocks (5.469 us)
     - clocks 18 to 28
     - 22 clocks (4.297 us)
     - clocks 14 to 18 and 18 to 22
   * - powerdown_stopped
     - 4 us
     - 3 to 4 us
     - 3.5 us
     - 2.5 to 3 us and 3 to 3.5 us

The figure is taken over the later window. The bench prints the core deck's current over both windows (early_ua, late_ua) and their difference (window_change_pct), and fails if they differ by more than 1 % or 0.01 uA, whichever is larger. In the runs below they differed by 0.41 % at most with the clock running. With the clock stopped they differed by 1.0 % (0.0009 uA) at tt and 2.6 % (0.0002 uA of 0.006 uA) at ss_cold, inside the 0.01 uA bound.

Figures
~~~~~~~

The CI figures are those of the CI run on 0637c73 (the larger case only). The committed bench's runs are `signoff sim signoff/tisma.toml BENCH --corner CORNER --samples 0 -j 1` on ed8193e, 2026-12-26, schematic. The full-record runs were the same command with a version of the bench that was not committed, with the old records, one window a clock and the sequencer's deck at 10 ns steps, on the same circuit. All figures are in uA.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CI
     - Full record, PD at CLK fall / in phase 1
     - Committed, PD at CLK fall / in phase 1
   * - powerdown
     - tt
     - 0.406
     - 0.4104 / 0.4105
     - 0.4099 / 0.4099
   * - powerdown
     - ss_cold
     - 0.282
     - 0.2837 / 0.2838
     - 0.2835 / 0.2836
   * - powerdown
     - ff_hot
     - 2.482
     - 2.4893 / 2.4888
     - 2.4871 / 2.4867
   * - powerdown_stopped
     - tt
     - 0.092
     - 0.0923 / 0.0923
     - 0.0924 / 0.0925
   * - powerdown_stopped
     - ss_cold
     - 0.007
     - 0.0069 / 0.0070
     - 0.0069 / 0.0070
   * - powerdown_stopped
     - ff_hot
     - 2.062
     - 2.0617 / 2.0568
     - 2.0617 / 2.0568

With the clock stopped the bench agrees with CI within 0.0005 uA. With the clock running it reads 0.0039 uA (1.0 %) more at tt, 0.0016 uA at ss_cold and 0.0051 uA (0.2 %) at ff_hot. The old deck with the sequencer on its own supply, run by hand as above, puts the whole difference in the clocked parts. At tt it gave 0.0191 uA on VDDA, 0.1046 uA on the core's VDDD and 0.2819 uA for the sequencer, against 0.0191, 0.1060 and 0.2847 uA here, and at ff_hot 0.6193 and 1.2029 uA against 0.6217 and 1.2055 uA on the last two. These currents are means of clock-edge spikes over the simulated points, and such a mean depends on where the points fall. Halving the core deck's longest step at tt (PD at the CLK fall, the committed bench's deck run by hand) moved its VDDD mean from 0.1060 to 0.1052 uA, while the same current integrated on a capacitor at every step gave 0.1084 uA for both steps. The difference from CI is of the size of this spread, so we take it as numerical. Integrating the supply charge, as the modulator bench does, would remove the spread from both decks, and was not done.

CPU time
~~~~~~~~

CPU time is that of each `signoff sim` process tree (signoff, tclsh, and ngspice with Icarus loaded in it), read by /usr/bin/time on the 8-core machine while other runs shared it.

.. list-table::
   :header-rows: 1

   * - Bench
     - CI on 0637c73 (min a run)
     - Full record (min)
     - Committed (min), tt / ss_cold / ff_hot
   * - powerdown
     - 9.8 to 10.2
     - 5.1 to 5.6
     - 5.16 / 5.49 / 5.54
   * - powerdown_stopped
     - 5.5 to 6.0
     - 2.9 to 3.1
     - 2.90 / 2.99 / 3.19

The six runs took 25.3 minutes of CPU against 96 in CI. The shorter record saves about a sixth of the core deck (115 s against 138 s a case with the clock running at ff_hot), and the sequencer's deck at 1 ns steps takes most of that back (about 50 s a case against 30 s at 10 ns).

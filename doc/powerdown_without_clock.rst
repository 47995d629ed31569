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

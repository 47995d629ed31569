Power-down with the clock stopped
=================================

A host that duty-cycles Tisma will often stop CLK in the same cycle that it raises PD. In the first plan PD reached the bias enable only through two clocked synchroniser flops, so without a further clock edge the bias and both OTAs stayed on, about 490 uA against the 5 uA limit.

The sequencer now lets PD set the synchroniser and clear every counting flop asynchronously, so power-down needs no clock. Only the release of PD is synchronised, which keeps the wake-up count exact.

The case is kept as a row of the project's configuration, powerdown_clock_stopped, with its own bench. The bench runs the macro for eight clocks, raises PD as the last one falls and holds CLK low from then on. The analog power-down was low (bias on) before PD rose, and the supply current 1.5 to 2.5 us later was 0.084 uA at tt and 0.0067 uA at ss_cold, so the sequencer's part of the case holds. At ff_hot the same bench gives 331 uA, drawn by the sampler once its phases have parked, which is the open fault of the power-down row (schematic, `signoff sim signoff/tisma.toml powerdown_stopped` on 2026-12-25, repeated by the CI run on 6ae28db).

The bench's clock is a PWL of eight cycles. A first version gated a PULSE source with a behavioural source, and at ss_cold ngspice found no operating point for it.

The ff_hot current was traced with the powerdown deck at ff_hot on the schematic, run once by hand on 2026-12-25 with every node saved. With the phases parked in hold (PHI1EB high), HG of the sampler's input-switch bootstrap stayed at 1.17 V, H at 1.28 V, HC at 0.07 V and HM at 0.53 V. The reset stack (MGN2 over MGN1, kept slow so that HM never runs ahead of HG) cannot overturn MGP, which still ties HG to H, so the latch stays set and the switches that HG drives conduct against the hold pull-downs. At tt and ss_cold the reset wins. The fix is to turn MGP off from the reset path, or to add a keeper that holds HG low in power-down, and it is still open.

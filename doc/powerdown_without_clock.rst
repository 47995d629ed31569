Power-down with the clock stopped
=================================

A host that duty-cycles Tisma will often stop CLK in the same cycle that it raises PD. In the first plan PD reached the bias enable only through two clocked synchroniser flops, so without a further clock edge the bias and both OTAs stayed on, about 490 uA against the 5 uA limit.

The sequencer now lets PD set the synchroniser and clear every counting flop asynchronously, so power-down needs no clock. Only the release of PD is synchronised, which keeps the wake-up count exact.

The case is kept as a row of the project's configuration, powerdown_clock_stopped, with its own bench. The bench runs the macro for seven clocks, raises PD in the low half of the eighth and holds CLK low from then on. At tt the analog power-down was low (bias on) before PD rose, and the supply current 1.5 to 2.5 us later was 0.052 uA (`signoff sim signoff/tisma.toml powerdown_stopped --corner tt`, 2026-12-24).

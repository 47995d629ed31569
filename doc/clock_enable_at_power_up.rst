Clock enable at power-up
========================

The first powerdown run at ff_hot drew 336 uA with PD high, against 0.30 uA at tt (`signoff sim signoff/tisma.toml powerdown`, 2026-12-24). The clock generator's enable flip-flop is updated only on a falling CLK edge. It powers up in either state, and at ff_hot the operating point left it enabled, so the first clock sent one phase-1 and one phase-2 pulse through the macro before the flip-flop cleared. That pulse left the sampler and its booster in a state that, with every phase parked, drew 436 uA from the VWB pin and 334 uA from VDDA.

The gated clock is now a three-input NOR of the clock, the flip-flop and the inverted enable, so a low EN stops both phases at once and needs no clock edge. EN still rises only after a falling edge, so no phase starts short. With this change the same bench gives 1.80 uA at ff_hot, and the clockgen bench gives the same phase timing at tt as before.

The sampler state that draws current with the phases parked is still open, and it is not only reached by a stray pulse. The powerdown bench now lets the macro run for a few clocks before PD rises, and at ff_hot it then draws 331 uA from VDDA (0.35 uA at tt, 0.24 uA at ss_cold, `signoff sim signoff/tisma.toml powerdown`, 2026-12-25). The powerdown_stopped bench shows the same 331 uA at ff_hot in the CI run. In the one ff_hot state that was read node by node, G sat at 0.88 V instead of VDDA and the core's gate-reset nodes (HG, HM, H) sat between the rails. The likely cause, not yet confirmed, is that these nodes are held only dynamically and leak within a few clocks of the last phase at 85 C. They would need static keepers that act when the phases stop. The rows powerdown_current and powerdown_clock_stopped stay on the pending list until then.

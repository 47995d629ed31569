Clock enable at power-up
========================

The first powerdown run at ff_hot drew 336 uA with PD high, against 0.30 uA at tt (`signoff sim signoff/tisma.toml powerdown`, 2026-12-24). The clock generator's enable flip-flop is updated only on a falling CLK edge. It powers up in either state, and at ff_hot the operating point left it enabled, so the first clock sent one phase-1 and one phase-2 pulse through the macro before the flip-flop cleared. That pulse left the sampler and its booster in a state that, with every phase parked, drew 436 uA from the VWB pin and 334 uA from VDDA.

The gated clock is now a three-input NOR of the clock, the flip-flop and the inverted enable, so a low EN stops both phases at once and needs no clock edge. EN still rises only after a falling edge, so no phase starts short. With this change the same bench gives 1.80 uA at ff_hot, and the clockgen bench gives the same phase timing at tt as before.

The sampler state that draws current with the phases parked is still open. A phase pulse cut short by power-down can reach it, and the gate-reset path of the sampler has to return G to VDDA without the booster's pumped nodes.

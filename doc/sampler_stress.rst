Terminal stress in the sampler and booster
==========================================

The first sampler cut kept the plan's node table in steady state but not while its capacitors charged. The stress figure was 1.37 VDD at tt (booster device MK1, 1.64 V gate to source at the first track). The cause was the operating point: with KD high and KB at VDDA, the kick capacitor held no charge, so KB fell to 0.3 V when KD fell and K was boosted 0.2 ns later.

Fixes made, each found by a short start-up deck and the stress script's worst-device list:

- Weak pull-ups on KD and KE let K and KB rise over a few ns, so the cross-coupled pair tracks from uncharged capacitors (1.64 V to 1.24 V).
- In each NOR stack of the booster the feedback PMOS sits next to the output, so the inner node no longer floats at VDDA and is not kicked 0.2 V above it every clock.
- A 0.2 pF capacitor holds HB while the booster is not yet pumped (1.62 V to 1.27 V at the first track).
- The X reset is weak and a strong hold keeps X through the boost, the boost waits about 30 ns for G, and W returns after G, so A no longer rises 90 mV over VDDA while M4's gate is at 0 V.

What is left is above the bound. At tt the worst is 1.07 VDD (booster logic overshooting the rails by 50 to 80 mV), and at ss_cold it is 1.18 VDD, because the HG pull-down lets HM run ahead of HG at the end of track. The cure for the second is to turn MGPP off before the pull-down starts. At ff_hot the figure is 1.69 VDD: M1's gate-to-well voltage reaches 2.24 V late in the run, so at 1.32 V the order of G and W at the phase edges, or the charge sharing on G and W, breaks the rule that keeps gate-well within VDDA. That case is not analysed yet. The row sampler_stress stays on the pending list until then.

The sampler testbench holds EN high from the start, so the clock generator's enable flip-flop powers up enabled and sends a short phase-1 pulse about 1 ns after t = 0. Raising EN after the first falling edge, as the sequencer does, would remove it, but with EN low at the start ngspice found no operating point at ss_cold (a time step too small on the input node), so the testbench keeps EN high and its figures include that first pulse.

The plate-A junction case (2.44 V from an n+ drain on A to a grounded bulk at ff_hot) does not arise. The only NMOS on A has its bulk tied to Y, the stack's middle node, which assumes an isolated p-well (the kit's isolbox). The stress script counts drain-bulk and source-bulk voltages, so the sampler run at ff_hot shows that device's junction. The isolation well's own junctions are not in the schematic and must be checked with the layout.

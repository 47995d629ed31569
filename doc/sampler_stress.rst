Terminal stress in the sampler and booster
==========================================

The stress figure of the sampler bench is the largest voltage between any two terminals of any MOS device of the sampler and its booster, drain-bulk and source-bulk included, over the whole record, divided by VDD. The limit of sampler_stress is 1.0. Every figure below is from `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0` on the schematic, 2026-12-25, with the circuit of commit 7538e73. The tt run used the bench of commit 90ce4f8, which reads the opening of the A switch from HG against INP.

| Corner | sfdr_db | stress_ratio | Worst device | cgate_v (V) | memory_pct |
|---|---|---|---|---|---|
| tt | 76.05 | 1.151 | MGN1P, 1.382 V drain to source at 3.811 us | 0.943 | 0.005 |
| ss_cold | 75.95 | 1.286 | MGN2N, 1.389 V drain to source at 4.398 us | 0.930 | 0.009 |
| ff_hot | 76.99 | 1.252 | MGN1P, 1.652 V drain to source at 5.764 us | 1.006 | 0.002 |

At tt HG came within 0.25 V of INP, which opens the A switch, at least 0.41 ns before G returned.

What sets the figure
--------------------

- The HG keeper (MGN1 under the cascode MGN2) takes its gate from the local phi1b, PB. HM has almost no capacitance, so at ss_cold the weak MGN1 still pulls HM to 0.34 V within 0.1 ns of PB rising, while HG is still at 1.78 V and has not yet reached HB through MGZ. At tt and ff_hot HM floats in track (1.245 V at ff_hot, on leakage from HG) and is kicked through MGN1's gate as PB rises, to 1.38 V at tt and 1.65 V at ff_hot. The fix, not yet run, is to drive MGN1 from SB, which rises 0.5 ns later when HG is already at HB, and to put about 20 fF on each HM node.
- Outside the core, booster logic nodes overshoot the rails. At ff_hot SB and the nodes around it reach 1.072 VDD, and the RC delay inverters T1 and T2 and M4's gate about 1.05 VDD. At ss_cold the K pump's logic reaches 1.11 VDD. These are plain CMOS gates, so every off device in them already sees exactly VDD and any overshoot lifts the figure above 1.0.
- M1's source-to-well voltage in hold is VDDA minus the input, so it is exactly VDD at the negative input peak (0 V). Any undershoot of INP or overshoot of W puts it above 1.0. This rules out a figure of 0.97 with W held at VDDA, and the same holds for every inverter of the booster.

Gate-well margin
----------------

C_gate is still charged through a capacitor ratio: in hold G is parked at VWB while the boost lifts A by about 0.6 VDDA from VDDA. Its voltage before each track (cgate_v) was 0.930 V at ss_cold and 1.006 V at ff_hot, and 0.943 V at tt, so with the 0.2 V on C_well gate-well is 1.13 V (1.05 VDD) at ss_cold, 1.14 V (0.95 VDD) at tt and 1.21 V (0.92 VDD) at ff_hot, before charge sharing. A level-set C_gate, as the plan asks, is not built yet.

Phase order
-----------

The bench prints the order of the edges at both ends of each track. At the end of track the order is right at every corner: G returns 2.79 ns (tt), 2.14 ns (ff_hot) and 4.0 ns (ss_cold) after the bottom plate opens, W 0.63, 0.53 and 0.75 ns after G, and W is back 1.08, 0.96 and 1.16 ns before phi2. At the start of track the plan's rule is broken at every corner: G leaves its hold level 0.56 ns (tt), 0.31 ns (ff_hot) and 1.73 ns (ss_cold) before W does, and its 10 to 90 % fall takes 1.84 ns at tt and 1.67 ns at ff_hot, under the 2 ns asked for. The cause is in the booster. QBP falls with phi1, QP drops from 1.81 V to 0.74 V at ss_cold and takes A from 1.81 V to 1.42 V through M4 before the A switch acts, so G falls by 0.39 V about 1 ns before W moves. HG also rises slowly at ss_cold, over about 1.5 ns. Moving the fall of QBP behind P1D is the likely cure and has not been tried.

The start-up stress seen at the first track with the circuit of commit cbeeeb7 (MQP's gate to source, 1.42 V at 16 ns at tt, same command) is lower since the bench ramps its supplies from 0 V, but not gone: MQP reaches 1.094 VDD at 211 ns at tt and 1.053 VDD at 208 ns at ff_hot.

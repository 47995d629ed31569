Terminal stress in the sampler and booster
==========================================

The stress figure of the sampler bench is the largest voltage between any two terminals of any MOS device of the sampler and its booster, drain-bulk and source-bulk included, over the whole record, divided by VDD. The limit of sampler_stress is 1.0. Every figure below is from `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0` on the schematic, 2026-12-25, with the circuit of commit 7538e73. The tt run used the bench of commit 90ce4f8, which reads the opening of the A switch from HG against INP.

| Corner | sfdr_db | stress_ratio | Worst device | cgate_v (V) | memory_pct |
|---|---|---|---|---|---|
| tt | 76.05 | 1.151 | MGN1P, 1.382 V drain to source at 3.811 us | 0.943 | 0.005 |
| ss_cold | 75.95 | 1.286 | MGN2N, 1.389 V drain to source at 4.398 us | 0.930 | 0.009 |
| ff_hot | 76.99 | 1.252 | MGN1P, 1.652 V drain to source at 5.764 us | 1.006 | 0.002 |

At tt HG came within 0.25 V of INP, which opens the A switch, at least 0.41 ns before G returned.

The sfdr_db figures in this note are from the bench that read the voltage across Cs1 before phase 2. That reading counts the bottom-plate parasitic's share of the top-plate step after M1 turns off, and the bench now reads the bottom node's charge instead (note "Order of the sampler's switches at the end of track").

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

Attempts on the integrated circuit
----------------------------------

The attempts below start from commit e60d793, whose DAC also connects PHI1 and shorts Cs1's top plates in phase 1, and each was run with `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0 -j 1` on the schematic, 2026-12-25. The integrated circuit itself was not run at any corner, so the figures are compared with those of commit 7538e73 above. A change is kept only if neither row gets worse at any corner.

1. MGN1 takes its gate from SB instead of PB, so the keeper turns on 0.5 ns after phi1 falls, and each HM node gets a 20 fF MIM capacitor to VSSA (CHMP, CHMN). sfdr_db was 75.58 at tt and 77.49 at ff_hot. The stress figure was not measured at either corner, because the bench still saved SB under the booster and wrote no waveforms. At ss_cold the run stopped at 12.34 us with 'timestep too small'. Not kept, since tt fell from 76.05 dB.
2. Attempt 1, with the bench saving SB at its new place, plus a NOR of P1D and D2 (QD) that drives both plate boost buffers in place of DB, so QB falls only when P1D rises. sfdr_db was 76.25 at tt and 77.15 at ff_hot, and stress_ratio 1.158 at tt and 1.140 at ff_hot. At ss_cold sfdr_db was 75.66 and stress_ratio 1.154, but G moved 3.89 ns before W at the start of track, fell in 5.28 ns, and at the end of track began its return 0.21 ns before HG had opened the A switch. HM's steady-state stress is gone. From 1 us on, the worst device at tt is MHRN at 1.059 VDD (HR overshooting the rail) and at ff_hot MGN1 at 1.063 VDD (SB overshooting the rail). The worst of the whole record is now the start-up: MQPP's gate to source at 128 ns at tt (1.389 V, 1.158) and M4P's at 122 ns at ff_hot (1.505 V, 1.140). At the start of track G still moves 0.69 ns (tt) and 0.36 ns (ff_hot) before W, and G falls in 2.06 ns at tt and 1.84 ns at ff_hot. Not kept, because the start-up peak at tt is 0.007 above the 1.151 of commit 7538e73 and sfdr_db at ss_cold is 0.29 dB below 75.95. The change is kept out of the circuit until the start-up stress of the K pump and M4 is fixed with it.

What is left is the overshoot of the booster's plain logic (SB, HR, the RC delay inverters), the start-up of the K pump and M4 while the supplies ramp, the start-of-track order of G and W, and the capacitor-ratio setting of C_gate. None of these was tried.

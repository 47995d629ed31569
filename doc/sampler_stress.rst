Terminal stress in the sampler and booster
==========================================

The stress figure of the sampler bench is the largest voltage between any two terminals of any MOS device of the sampler and its booster, drain-bulk and source-bulk included, over the whole record, divided by VDD. The limit of sampler_stress is 1.0. Every figure below is from `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0` on the schematic, 2026-12-25, with the circuit of commit 7538e73. The tt run used the bench of commit 90ce4f8, which reads the opening of the A switch from HG against INP.

.. list-table::
   :header-rows: 1

   * - Corner
     - sfdr_db
     - stress_ratio
     - Worst device
     - cgate_v (V)
     - memory_pct
   * - tt
     - 76.05
     - 1.151
     - MGN1P, 1.382 V drain to source at 3.811 us
     - 0.943
     - 0.005
   * - ss_cold
     - 75.95
     - 1.286
     - MGN2N, 1.389 V drain to source at 4.398 us
     - 0.930
     - 0.009
   * - ff_hot
     - 76.99
     - 1.252
     - MGN1P, 1.652 V drain to source at 5.764 us
     - 1.006
     - 0.002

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

3. Attempt 2 rebuilt on commit c9db59c (MGN1 on SB, CHMP and CHMN, QD driving the plate boost buffers), with the changes below. The sampler has 135 MOS devices instead of 118.

   The traces of the start-up and of the start of track in this entry are from 24-clock copies of the sampler bench, run in plain ngspice with the bench's circuit, options and saved nodes at tt and ff_hot on the schematic, 2026-12-26.

   - The boost waits for M4G. QD is now a three-input NOR of P1D, D2 and M4GB, the inverse of M4G taken through a small inverter (MM4BP, MM4BN) slowed by a 37 fF MIM (CM4B). In attempt 2 QD and D both followed D2, and at ff_hot QD won the race, so QP was boosted while M4G still held M4 on from A (M4P 1.505 V at 122 ns). The CM4B delay also keeps the first boost behind the first fall of D at start-up. KE rises with the supply ramp, so CK starts uncharged and K sits at VDDA instead of 2 VDDA. When D first falls, K drops to 0.3 V for about 1 ns while MK1's gate KB is itself only being pumped, and in attempt 2 QP was boosted to 1.78 V at the same moment (MQPP 1.39 V source above gate at 128 ns at tt).
   - QB is lowered slowly at the start of track. The QB pull-downs MQBPN and MQBNN are 2 um wide instead of 20 um, so QP falls over several nanoseconds and MQP, whose gate K is already at 2 VDDA, holds it near VDDA. Before, QP fell from its boosted level to about 0.76 V in 0.2 ns and K rose to 2.25 V over it (MQPP 1.357 V gate to source at 211 ns at tt). A stack of two 20 um devices on D2 and on QI (MQBPS, MQBPT, MQBNS, MQBNT, with a keeper on QD) still holds QB hard while M4 returns A at the start of hold, where the step of QP through Cb took QB 0.2 V below VSSA with the weak device alone. The stack is open until D2 rises, about 27 ns into track.
   - The M4G NAND has its SB device (MR1N) at the rail. With MR1N on top, its channel followed M4G up when D fell and lifted SB to 1.06 VDD.
   - A MIM capacitor of about 10 fF (2.6 um square) to VSSA is added on KEB, KEA, KDA, KDB, KD, SB2, QD, QD_X, QD_Y, T1_X, T2_X and P2D. Each of these nodes is small and is kicked over or under the rail by the Miller charge of a fast input edge, by 40 to 60 mV before.
   - A keeper on P1D ties QD_Y to QD in track (MQDK3N). The ss_cold run of the circuit without it (commit d2687d2) stopped at 25.23 us with 'timestep too small'.
   - The bench saves QD, QD_X, QD_Y, M4GB, QSP and QSN, and SB at its new place, for the stress figure.

   Every figure is from `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0 -j 1` on the schematic of commit 1b7ef62, 2026-12-26.

   .. list-table::
      :header-rows: 1

      * - Corner
        - stress_ratio
        - Worst device
        - sfdr_db
        - cgate_v (V)
        - hg_low_to_g_ns
        - w_to_phi2_ns
      * - tt
        - 1.0657
        - MQD2P, 1.279 V drain to bulk at 23.73 us
        - 121.71
        - 0.940
        - 0.109
        - 0.719
      * - ss_cold
        - 1.0718
        - MGPP, 1.158 V gate to source at 3.929 us
        - 120.32
        - 0.925
        - -0.172
        - 0.589
      * - ff_hot
        - 1.0679
        - MQD2P, 1.410 V drain to bulk at 100 ns
        - 113.02
        - 1.004
        - 0.110
        - 0.713

   The power-down current stays at 2.48 uA against 5 uA (`signoff sim signoff/tisma.toml powerdown --corner ff_hot --samples 0 -j 1`, schematic of commit 1b7ef62, 2026-12-26).

   The same command on commit d2687d2, which lacks only the QD_Y keeper, gave 1.0578 at tt (MGPP, 1.269 V gate to source at 11.34 us, sfdr_db 123.29) and 1.0560 at ff_hot (MD2P, 1.394 V drain to source at 26.38 us, sfdr_db 113.16). The QD_Y keeper therefore costs 0.008 at tt and 0.012 at ff_hot. QD_Y now starts from QD's 0 V instead of about one PMOS threshold when P1D falls at the start of hold, and the fall of P1D kicks it 79 mV below VSSA at tt and 90 mV at the first hold at ff_hot. It stays, because without it no figure was had at ss_cold. Attempt 3 is kept, since stress_ratio is lower at every corner than the 1.149, 1.286 and 1.253 of the circuit before and sfdr_db stays far above 76 dB. The change has a cost in timing. HG opens the A switch only 0.11 ns before G starts its return at tt and ff_hot (it was 0.41 ns at tt), and at ss_cold G starts 0.17 ns before, as in attempt 2. W is back 0.6 to 0.7 ns before phi2 (it was about 1 ns). At the start of track G still leaves its hold level before W, by 0.64 ns at tt, 0.32 ns at ff_hot and 2.99 ns at ss_cold.

What is left
------------

The figure cannot fall below 1.0. In hold W sits at VDDA, so at an input of 0 V (the input range per side is 0 to 0.8 V) M1's source-to-well voltage is exactly VDD, and every off device of every plain CMOS gate of the booster sees exactly VDD. Any node that leaves a rail by a few millivolts lifts the figure above 1.0. What is left after attempt 3, from a listing of each device's worst terminal pair over the whole record of the runs above:

- The HG latch sets the figure at every corner since its kick capacitor CKP went from 5 um to 7 um square, after the third attempt, because with 5 um HG never set at ss MOS, 1.08 V, -40 C with bcs capacitors (note "Order of the sampler's switches at the end of track"). At the start of track PB's kick takes HC below HB, so MGP and MGQ see H minus HC. With 5 um that was 1.269 V at tt and 1.158 V at ss_cold. With 7 um the figure is 1.171 at tt (MGPP, 1.405 V gate to source), 1.196 at ss_cold (MGPN, 1.292 V) and 1.114 at ff_hot (MGPN, 1.471 V), from `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0 -j 1` on the schematic, 2026-12-26. The larger kick opens HG 0.25 to 0.6 ns before G returns at every corner, where 5 um left -0.17 ns at ss_cold. A clamp that holds HC at HB would cure the stress and was not built.
- C_gate is still set by a capacitor ratio. At ss_cold M1's gate-well voltage reaches 1.155 V (1.070 VDD) with cgate_v at 0.925 V. A level-set C_gate was not built.
- D2 falls 60 to 74 mV below VSSA at the start of track (MD2P and the gates on D2, 1.056 VDD at ff_hot on commit d2687d2). The gates of the 20 um QB hold devices on D2 couple the fall of QB into D2, which only the long-channel MD2N holds. Smaller hold devices, or a buffer on D2 for them, would cure it.
- HB dips 50 to 60 mV below VSSA at the start of track (MHR, 1.05 VDD), from the PB kick into HC and KB's fall through MHP, since only the slow MHR holds HB.
- W and Y rise 50 to 80 mV over VDDA at the start of track (M1's source to well, 1.044 VDD at tt and ff_hot).
- QD_Y falls 70 to 90 mV below VSSA when P1D falls at the start of hold (1.066 VDD at tt, 1.068 VDD at ff_hot, 1.064 VDD at ss_cold). A keeper that gives QD_Y its DC path without starting it at 0 V, or a larger capacitor on it, is the next step.
- The RC delay inverters T1 and T2 still overshoot by about 45 mV.
- At start-up QB goes about 65 mV below VSSA at the first return of A at ff_hot (1.050 VDD), and at ss_cold SB2_X about 60 mV over VDDA at the end of the supply ramp (1.058 VDD).

Well junctions
--------------

The stress figure covers every pair of terminals of each device, but not the junction between a well and what lies under it. The stress reader therefore also prints, for every distinct n-well of the sampler and booster, its peak bias over the substrate, and for every isolated p-well its peak bias under its deep n-well, which sits on VDDA. The reader fails on any device whose model it does not know (anything but the lv MOS devices it reads, capacitors, resistors and the kit passives cap_cmim, rppd, rhigh and rsil), so no device's junctions go unread.

The peaks below are from the sampler bench in the CI run on e08e842 (`bash .ci/run` on a clean clone, 2026-12-26, schematic), whose stress reader printed them. Reverse bias is the well above the substrate for an n-well and the deep n-well above the p-well for an isolated p-well. The forward bias after the supply ramp was read from the same runs' saved waveforms with the reader's junction procedure, from 25 ns on.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst n-well, reverse
     - Worst isolated p-well, reverse
     - Largest forward bias after the supply ramp
   * - tt, 1.2 V
     - H, 2.006 V (1.67 VDD)
     - HB, 1.261 V
     - Y under VDDA, 0.074 V
   * - ss_cold, 1.08 V
     - H, 1.892 V (1.75 VDD)
     - HB, 1.153 V
     - Y under VDDA, 0.088 V
   * - ff_hot, 1.32 V
     - QP, 2.139 V (1.62 VDD)
     - HB, 1.392 V
     - Y under VDDA, 0.071 V

The n-wells of the booster PMOS on H and on QP follow their boosted nodes to 1.6 to 1.75 VDD above the substrate. The isolated p-wells on HB and HM dip 30 to 75 mV below VSSA at the start of track, so their deep n-well stands up to 1.05 VDD above them, and the p-wells on Y are forward-biased by the 70 to 90 mV by which Y rises over VDDA. Both halves of the sampler give the same figures within a few millivolts. During the bench's first 20 ns the supplies ramp from 0 V while the input already sits at 0.4 V, so the p-wells on INP and INN are 0.40 V above their deep n-well at time 0. That is a power-up order of the bench, under a diode's turn-on, and a host that applies the input before VDDA would see the same.

The SG13G2 Process Specification (Rev. 1.2, sections 2.1 NMOS and 2.2 PMOS, note A.f3) rates the source and drain to body junctions at 12 V (BVNPW, BVPNW), and it gives no separate rating for the n-well to substrate or the p-well to deep n-well junction. These junctions are more lightly doped on both sides than a source or drain junction, so we read them against the same 12 V, which the worst peak (2.14 V) leaves far behind. The only lower rating in those sections is the drain to source breakdown of 2.0 V at least (BVDSSN013, BVDSSP013), which concerns a device's own terminals and is covered by the stress figure. No forward bias after the ramp reaches 0.1 V, so no well junction conducts.

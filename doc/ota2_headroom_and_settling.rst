OTA2 headroom and settling
==========================

OTA2 is OTA1's folded cascode without the gain boost: PMOS inputs (40 um x 0.5 um) on a 24 uA tail, NMOS folding sinks split into a bias half (MSB, gate on VBN) and a CMFB half (MSC, gate on CMC), an NMOS cascode (MNC, 15.6 um x 2 um) and a PMOS cascode load. The long diode MBNC sets the cascode gate VBNC and so the folding-node level FP. Its output common mode is VCMO, half the supply, so at 1.08 V the NMOS stack under each output has 0.54 V for the sink and the cascode together.

The stage-2 figures that gate OTA2 are the dac testbench's stage2_step_ratio (0.99 to 1.01) and stage2_memory_pct (at most 0.5), described in Stage-2 feedback DAC. The loop testbench prints the smallest saturation margin of the signal path (sat_margin_mv), which has no row.

Design failure: cascode out of saturation at 1.08 V and 85 C
------------------------------------------------------------

At the crossings of the ranges the first OTA2 lost the stage-2 rows at low supply and high temperature (dac testbench, schematic, `signoff sim benches/crossings.toml dac --corner ss_hot_low -j 1` and the same at ff_hot_low, on 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - stage2_step_ratio
     - stage2_memory_pct
     - MNC margin (mV)
     - OTA2 gain (dB)
   * - ss_hot_low
     - 0.9825
     - 0.450
     - 20
     - 53.8
   * - ff_hot_low
     - 0.9900
     - 0.555
     - 19
     - 53.0

The margins and gains are from ota2_loop at the same corners. FP sat at 0.366 V at ss_hot_low, so the cascode had 0.19 V across it at the quiescent output and went into triode as soon as its output moved down. In the dac testbench's deck, run by hand with the output written out, OTA2's steps shrank from 131.4 to 130.1 and 127.7 mV over three clocks of the same sign at ss_hot_low. The temperature did most of the harm. MBNC is a narrow diode in strong inversion, whose Vgs grows with temperature faster than the cascode's, so at 1.08 V the cascode's margin fell from 188 mV at -40 C (ss_cold_passives_bcs) to 20 mV at 85 C.

The sinks also ran 7 % under their mirror ratio (11.7 against 12.6 uA at ss_hot_low), because their 0.75 um fingers did not match the 1.5 um finger of the VBN diode. The CMFB made up the difference with a 15 mV error in the output common mode.

The fix gives the sinks a lower Vdsat and more output resistance and moves FP down:

- Sinks of 15 um x 4 um in 1.5 um fingers (MSB and MSC), with the VBN diode MBN and the VBPC branch MB3 at 6 um x 4 um in the same fingers, so the mirror ratio holds and the common mode sits within 5 mV of VCMO.
- MBNC at 0.85 um x 6 um instead of 0.5 um x 6 um.

With the sinks still 2 um long, a 1 um MBNC left them 48 mV at ff_cold_high and a 1.4 um one only 13 mV at ss_hot_low. A replica of the cascode over an rppd resistor tracked temperature but not the resistor's corners (sinks at 13 mV at ff_hot_low).

Design failure: slow top-plate short in OTA2's loop
---------------------------------------------------

With the headroom restored, stage2_step_ratio at ss_hot_low was still 0.9852. Fitting an exponential to the last 38 ns of each step in the dac testbench's deck (run by hand, 2026-12-25) gave a time constant of 17 ns at ss_hot_low against 12 ns at tt (first OTA2), while the settled steps lay within 0.4 % of VREF Cd2 / Ci2. The step was short because it had not settled.

The time constant did not follow OTA2's current or its CMFB. With 25 % more current it fell only to 15.5 ns (ratio 0.9895), with the CMFB unity gain raised from 8.5 to 22.6 MHz it did not move, and wider bottom-plate switches changed nothing. In phase 2 Cs2 hangs between the two virtual grounds through MTOP, the switch that shorts its top plates. Those plates sit at OTA1's output common mode (about 0.58 V at 1.08 V), where a 4 um x 2 um NMOS is near its threshold when hot, so its resistance with Cs2 makes a slow pole-zero pair in OTA2's loop. At 16 um the time constant fell to 14.4 ns and the ratio rose to 0.9909; at 32 um it reached 0.9914. MTOP is now 16 um x 2 um in four fingers. A 16 um x 4 um switch was worse (0.9867).

Two things seen on the way are not changed. Every phase 2 starts with a common-mode jump of about 0.1 V on the whole stage-2 network, from the channel charge of the long switches that close on phi2 and phi2e, and the CMFB takes some 20 ns to remove it. The loop testbench reports a phase-2 unity gain of 25 MHz at ss_hot_low, which would settle with about 6 ns, so the .ac figure overstates OTA2's speed in the switched network, and ota2_loop.unity_mhz alone cannot stand in for settling.

Results
-------

Figures from ota2_loop and dac, schematic, run on 2026-12-25 with `signoff sim signoff/tisma.toml BENCH --corner CORNER -j 1` at tt, ss_cold and ff_hot and `signoff sim benches/crossings.toml BENCH --corner CORNER -j 1` at the crossings of the ranges.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_low
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high
     - ss_cold_passives_bcs
     - ff_hot_passives_wcs
   * - pm_deg (ota2_stability)
     - at least 60 deg
     - 64.4
     - 65.2
     - 63.0
     - 65.2
     - 65.0
     - 63.3
     - 63.3
     - 63.4
     - 64.7
   * - cm_pm_deg (ota2_cm_stability)
     - at least 45 deg
     - 70.5
     - 68.6
     - 72.5
     - 69.7
     - 67.8
     - 73.5
     - 71.6
     - 72.3
     - 68.9
   * - dc_gain_db
     -
     - 57.3
     - 58.0
     - 56.8
     - 55.2
     - 59.5
     - 55.1
     - 59.6
     - 58.0
     - 56.8
   * - unity_mhz
     -
     - 28.9
     - 32.6
     - 26.8
     - 25.1
     - 30.5
     - 26.8
     - 36.4
     - 35.7
     - 24.4
   * - sat_margin_mv
     -
     - 56
     - 47
     - 64
     - 64
     - 51
     - 60
     - 47
     - 47
     - 64
   * - out_cm_phase2 (V)
     -
     - 0.604
     - 0.548
     - 0.659
     - 0.543
     - 0.667
     - 0.540
     - 0.664
     - 0.548
     - 0.659
   * - supply_ua_phase2
     -
     - 67.7
     - 66.4
     - 68.7
     - 67.2
     - 67.4
     - 68.1
     - 68.4
     - 66.4
     - 68.7
   * - stage2_step_ratio (stage2_step)
     - 0.99 to 1.01
     - 0.9970
     - 0.9971
     - 0.9969
     - 0.9909
     - 0.9979
     - 0.9953
     - 0.9983
     - 0.9977
     - 0.9955
   * - stage2_memory_pct (stage2_memory)
     - at most 0.5
     - 0.099
     - 0.087
     - 0.112
     - 0.170
     - 0.078
     - 0.169
     - 0.091
     - 0.090
     - 0.103

The smallest saturation margin is on a sink at the cold corners (47 mV) and the cascode keeps more than 110 mV at every corner. OTA2 draws 68 uA at tt in the loop testbench against the 60 uA of Tisma architecture (Blocks), as before the change. The stage-2 step is the tightest figure at ss_hot_low, 0.09 % inside its row.

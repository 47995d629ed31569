Crossings of the ranges
=======================

The specification's corners put slow transistors with low supply and cold, and fast ones with high supply and hot. The ranges also allow the crossings, so each block's shortest bench is run once at six more corners, outside CI, with `make -j6 crossings` (benches/crossings.toml):

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot_low
     - ss
     - 1.08
     - 85
     - wcs
   * - ss_cold_high
     - ss
     - 1.32
     - -40
     - wcs
   * - ff_hot_low
     - ff
     - 1.08
     - 85
     - bcs
   * - ff_cold_high
     - ff
     - 1.32
     - -40
     - bcs
   * - ss_cold_passives_bcs
     - ss
     - 1.08
     - -40
     - bcs
   * - ff_hot_passives_wcs
     - ff
     - 1.32
     - 85
     - wcs

Every row of the configuration is judged at these corners with its own limit. Figures are from the schematic.

Loop blocks
-----------

OTA1, OTA2, the DAC with the stage-2 switches, and the comparator, each run with `signoff sim benches/crossings.toml BENCH --corner CORNER -j 1` (ota1_step with `--samples 0`) on 2026-12-25, on the circuits described in OTA1 headroom, gain and noise, OTA2 headroom and settling, and Stage-2 feedback DAC. The three specification corners are given for comparison, from `signoff sim signoff/tisma.toml BENCH --corner CORNER -j 1` on the same circuits. OTA1's rows are from the same commands (with `--samples 0` for both OTA1 benches) on 2026-12-26, on the schematic of commit 85256f7, whose input pair is 800 um x 0.5 um.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - tt
     - ss_cold
     - ff_hot
     - ss_hot_low
     - ss_cold_high
     - ff_hot_low
     - ff_cold_high
     - ss_cold_passives_bcs
     - ff_hot_passives_wcs
   * - ota1_gain_corners (at least 66 dB)
     - 78.6
     - 78.0
     - 78.6
     - 75.3
     - 81.0
     - 75.5
     - 81.2
     - 78.2
     - 78.5
   * - ota1_stability (at least 60 deg)
     - 78.5
     - 73.6
     - 80.6
     - 76.1
     - 77.4
     - 79.3
     - 79.6
     - 73.6
     - 81.1
   * - ota1_cm_stability (at least 45 deg)
     - 97.1
     - 97.2
     - 97.9
     - 97.2
     - 95.7
     - 99.1
     - 97.3
     - 98.7
     - 96.2
   * - ota1_saturation (at least 50 mV)
     - 104
     - 67
     - 63
     - 70
     - 102
     - 61
     - 116
     - 82
     - 93
   * - ota1_noise (at most 7 uV)
     - 5.12
     - 4.42
     - 5.63
     - 5.94
     - 4.39
     - 5.67
     - 4.18
     - 4.43
     - 5.59
   * - ota1_unity (at least 30 MHz)
     - 45.7
     - 54.2
     - 41.5
     - 37.7
     - 54.6
     - 40.9
     - 58.4
     - 60.0
     - 37.2
   * - ota1_settling (at most 0.05 %)
     - 0.00026
     - 0.00060
     - 0.00005
     - 0.00020
     - 0.00094
     - 0.00017
     - 0.00017
     - 0.00035
     - 0.00001
   * - ota1_step_ratio (0.99 to 1.01)
     - 0.999
     - 0.999
     - 0.999
     - 0.999
     - 0.999
     - 0.999
     - 0.999
     - 0.999 (1.085 before the HG fix)
     - 0.999
   * - ota2_stability (at least 60 deg)
     - 64.4
     - 65.2
     - 63.0
     - 65.2
     - 65.0
     - 63.3
     - 63.3
     - 63.4
     - 64.8
   * - ota2_cm_stability (at least 45 deg)
     - 70.5
     - 68.6
     - 72.6
     - 69.7
     - 67.8
     - 73.5
     - 71.6
     - 72.3
     - 68.9
   * - stage2_memory (at most 0.5 %)
     - 0.099
     - 0.087
     - 0.112
     - 0.170
     - 0.078
     - 0.169
     - 0.091
     - 0.090
     - 0.103
   * - stage2_step (0.99 to 1.01)
     - 0.9970
     - 0.9971
     - 0.9969
     - 0.9909
     - 0.9979
     - 0.9953
     - 0.9983
     - 0.9977
     - 0.9955
   * - stage2_sign (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - comparator_decision (at most 10 ns)
     - 0.54
     - 1.28
     - 0.35
     - 0.95
     - 0.54
     - 0.52
     - 0.34
     - 1.28
     - 0.35
   * - comparator_sign (0)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The first pass at the crossings found three faults, each mended and described in its block's note: OTA1's booster input device had 36 mV of saturation margin at ss_hot_low, OTA2's cascode had 19 to 20 mV at 1.08 V and 85 C (stage2_step 0.9825 at ss_hot_low, stage2_memory 0.555 % at ff_hot_low), and the stage-2 top-plate short settled with a 17 ns time constant at ss_hot_low.

OTA1's unity gain was under 30 MHz at ss_hot_low (27.6 MHz) and ff_hot_passives_wcs (28.0 MHz), where hot or slow devices meet the largest capacitors. The input pair now has the same gate area in a shorter, wider channel, which raises its gm and lowers its gate capacitance on the virtual grounds, and the loop's unity gain is at least 37.2 MHz at every corner (OTA1 headroom, gain and noise). ota1_step_ratio was missed at ss_cold_passives_bcs (1.086) on the circuit with the new pair, and with the earlier pair too. Its stage 1 has the real sampler, and the plate switches' bootstrap HG never set there, so M1 sampled with its gate 0.33 V above the input (note "Order of the sampler's switches at the end of track", section on setting HG). With the larger kick capacitor on HC the same command gave 0.9992 (`signoff sim benches/crossings.toml ota1_step --corner ss_cold_passives_bcs --samples 0 -j 1`, schematic of commit 9233aaf, 2026-12-26). The other OTA1 figures were not rerun after that change.

Clock generator
---------------

The clockgen bench has no row. Its figures at the crossings, from `signoff sim benches/crossings.toml clockgen --corner CORNER --samples 0 -j 2` on 2026-12-25, in ns after CLK rises:

.. list-table::
   :header-rows: 1

   * - Corner
     - phi1e rises
     - share
     - phi1 rises
     - strobe rises
     - phi2 falls
     - Smallest non-overlap
     - Smallest lead of an early phase
     - Share after phi1e
   * - ss_hot_low
     - 11.2
     - 12.4 to 16.9
     - 20.1
     - 33.2
     - 198.6
     - 2.58
     - 2.43
     - 0.53
   * - ss_cold_high
     - 9.0
     - 9.7 to 13.5
     - 16.0
     - 35.2
     - 197.8
     - 2.19
     - 1.98
     - 0.28
   * - ff_hot_low
     - 7.5
     - 8.3 to 11.4
     - 13.5
     - 19.2
     - 197.4
     - 1.76
     - 1.50
     - 0.38
   * - ff_cold_high
     - 6.2
     - 6.7 to 9.4
     - 11.3
     - 20.8
     - 196.9
     - 1.56
     - 1.25
     - 0.21
   * - ss_cold_passives_bcs
     - 8.8
     - 9.8 to 13.1
     - 15.4
     - 23.6
     - 198.1
     - 1.80
     - 1.91
     - 0.47
   * - ff_hot_passives_wcs
     - 8.8
     - 9.4 to 13.4
     - 16.0
     - 30.5
     - 197.5
     - 2.33
     - 1.77
     - 0.28

Every corner keeps at least 1.5 ns of non-overlap and 1 ns of lead, and the share pulse starts after phi1e and ends before phi1. The phases run later than the timing table of the architecture by 4 to 13 ns, and phase 2 ends 1.6 to 3.3 ns into the next clock, which the non-overlap to the next phi1e still covers.

Sampler and power-down
----------------------

The sampler bench ran at the six crossings with `nice -n 19 signoff sim benches/crossings.toml sampler --corner CORNER --samples 0 -j 1` on the schematic of commit 9233aaf, 2026-12-26, which has the third stress attempt and the 7 um HC kick capacitor, and reads the bottom node's charge. The three corners are from `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0 -j 1` on the same circuit.

.. list-table::
   :header-rows: 1

   * - Corner
     - sampler_sfdr (at least 76 dB)
     - Cs1 voltage (dB)
     - sampler_stress (at most 1.0)
     - Worst device
     - HG opens before G returns (ns)
     - W back before phi2 (ns)
   * - tt
     - 126.77
     -
     - 1.171, missed
     - MGPP, 1.405 V gate to source
     - 0.42
     - 0.72
   * - ss_cold
     - 118.15
     -
     - 1.196, missed
     - MGPN, 1.292 V gate to source
     - 0.60
     - 0.59
   * - ff_hot
     - 114.60
     -
     - 1.114, missed
     - MGPN, 1.471 V gate to source
     - 0.25
     - 0.71
   * - ss_hot_low
     - 128.26
     - 76.70
     - 1.245, missed
     - MGPN, 1.344 V gate to source
     - 0.75
     - 0.56
   * - ss_cold_high
     - 132.32
     - 77.21
     - 1.152, missed
     - MGPP, 1.520 V gate to source
     - 0.49
     - 0.80
   * - ff_hot_low
     - 113.67
     - 65.46
     - 1.190, missed
     - MGPP, 1.285 V gate to source
     - 0.36
     - 0.64
   * - ff_cold_high
     - 129.27
     - 71.05
     - 1.103, missed
     - MGPP, 1.456 V gate to drain
     - 0.19
     - 0.73
   * - ss_cold_passives_bcs
     - 115.36
     - 76.10
     - 1.165, missed
     - MGPN, 1.259 V gate to source
     - 0.27
     - 0.29
   * - ff_hot_passives_wcs
     - 114.88
     - 79.68
     - 1.157, missed
     - MGPN, 1.528 V gate to source
     - 0.40
     - 1.13

The held samples meet sampler_sfdr with 37 dB or more to spare everywhere. The stress misses are on the pending list under corner_crossings with the sampler_stress row, and the worst device is the HG latch's MGP at every corner (note "Terminal stress in the sampler and booster").

Before the fix of HG's setting, the bench gave no figure at ss_cold_passives_bcs, because HG never set there (the bench's measure of HG's fall found no crossing, on b6e7b4c and again on c9db59c). Before the third stress attempt, the same command gave sampler_sfdr 136.71, 123.52 and 115.31 dB and stress_ratio 1.149, 1.074 and 1.251 at ss_hot_low, ss_cold_high and ff_hot_passives_wcs on c9db59c (2026-12-26), and 113.72 and 130.16 dB with stress_ratio 1.208 and 1.163 at ff_hot_low and ff_cold_high with the bench of commit 269fdbd (2026-12-25).

In the run on b6e7b4c the powerdown deck gave no figure: at ss_cold_high ngspice found no operating point, and the other five runs were stopped by signoff's 30-minute time-out, having had almost no processor time beside CI. Since then the deck ramps every source from 0 V with PD high. It ran at the six crossings with `signoff sim benches/crossings.toml powerdown --corner CORNERS --samples 0 -j 4` on 9585f51, 2026-12-25, and met powerdown_current everywhere. The figure is the larger of the deck's two cases (PD rising as CLK falls, and 50 ns into phase 1), which differ by under 0.1 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - powerdown_current (at most 5 uA)
     - VDDA (uA)
     - VDDD (uA)
   * - ss_hot_low
     - 0.353
     - 0.051
     - 0.302
   * - ss_cold_high
     - 0.356
     - 0.002
     - 0.354
   * - ff_hot_low
     - 1.746
     - 0.558
     - 1.188
   * - ff_cold_high
     - 0.630
     - 0.019
     - 0.611
   * - ss_cold_passives_bcs
     - 0.283
     - 0.001
     - 0.282
   * - ff_hot_passives_wcs
     - 2.460
     - 0.640
     - 1.820

The power-down deck was not rerun at the crossings after the third stress attempt and the HC kick capacitor. At ff_hot it gives 2.48 uA on that circuit (`signoff sim signoff/tisma.toml powerdown --corner ff_hot --samples 0 -j 1`, schematic of commit 9233aaf, 2026-12-26), against 2.46 uA before.

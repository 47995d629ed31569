OTA1 headroom, gain and noise
=============================

OTA1 is a folded cascode with PMOS inputs (800 um x 0.5 um each), NMOS folding sinks and a PMOS cascode load. Only the NMOS cascode (MNCP, MNCN) is gain-boosted. Each booster is a PMOS pair (MGR on the reference VFP, MGF on the folding node) with an NMOS mirror load (MGD, MGO), and its output drives the cascode gate. VFP is 5 uA through an rppd resistor.

Every device of the signal path and the gain boost must keep 50 mV between Vds and Vdsat at every corner, and the loop testbench prints the smallest of these margins (sat_margin_mv, from PSP's vsat in both phases), which a wrong bias fails.

Design failure: devices out of saturation and gain lost at ff_hot
-----------------------------------------------------------------

The first circuit gave 63.4, 65.4 and 55.3 dB at tt, ss_cold and ff_hot. The sinks had 17 mV of margin at tt and -32 mV at ff_hot, the PMOS sources about 20 mV everywhere, and the booster's input device on the folding node (MGF) -44, -30 and -63 mV (ota1_loop, schematic, `signoff sim signoff/tisma.toml ota1_loop --corner CORNER` on 2026-12-25, before the change).

MGF's margin is set by Vsg(MGF) - Vgs(MNC) - Vdsat(MGF), because its source follows the folding node up by one Vsg and its drain sits one cascode Vgs above it. A larger input pair only lowers Vsg, so the cure has to come from the thresholds and the cascode. The changes are:

- Sinks of 160 um x 4 um (W/L 40), for a lower Vdsat and for gain and flicker, with the bias diodes MBN and MB3 at the same length.
- VFP raised from 0.19 to 0.26 V at tt (rppd 106 um long), so the sinks keep their margin at ff_hot.
- The cascode at 120 um x 1 um. The longer channel has a lower threshold, which lowers Vgs(MNC) by about 80 mV. It has since become 240 um x 0.5 um (below).
- The booster pair at 5 um x 1 um with its wells on VDDA. The body effect raises the threshold of MGF by about 90 mV, and the narrow device runs at a higher Vsg.
- The booster mirror at 2 um x 2 um, for less flicker.
- The source-bias diode MBPC at 1 um x 1.5 um, which gives the PMOS sources 110 to 145 mV of margin.

Design failure met on the way: the booster loop
-----------------------------------------------

A first attempt used a 40 um x 2 um booster pair with its wells on VDDA and an 8 um x 4 um mirror. The phase margin fell to 39, 30 and 45 degrees, because the mirror pole came down near the loop's unity gain. With the mirror back at 2 um x 1 um the loop at ff_hot in phase 1 peaked by 10.9 dB at 95 MHz and the phase-margin search found -93 degrees. With its wells on VDDA the pair's gate-to-bulk capacitance is no longer bootstrapped by its source and loads the folding node, which pushes the booster's local loop toward oscillation. A small pair (5 um x 1 um) keeps that capacitance small, and the booster's noise is harmless at this size (below).

Design failure: the booster's input device at low supply and high temperature
------------------------------------------------------------------------------

The crossings of the ranges (benches/crossings.toml) found MGF at 36 mV of margin at ss_hot_low (ss, 1.08 V, 85 C), while every other corner kept 55 mV or more (ota1_loop, schematic with the cascode at 120 um x 1 um, `signoff sim benches/crossings.toml ota1_loop --corner ss_hot_low -j 1` on 2026-12-25). MGF's margin is Vsg(MGF) - Vgs(MNC) - Vdsat(MGF), so the cure is a lower Vgs on the cascode.

The cascode is now 240 um x 0.5 um. Doubling the width lowers its Vgs in weak inversion, and halving the length removes the gate capacitance that the extra width would have added to the folding node. In the loop testbench's deck, run by hand with ngspice with only the cascode changed, the margin at ss_hot_low rose from 36 to 69 mV and the loop unity gain from 27.2 to 27.6 MHz. At ff_hot the unity gain rose from 30.3 to 31.1 MHz and the phase margin from 74 to 83 degrees. The gain fell by about 0.7 dB at tt and stays above 72 dB everywhere. Doubling the width at 1 um long also gave the margin (74 mV) but lowered the unity gain at ff_hot to 29.8 MHz, and 2 um long lowered the margin to 16 mV.

Noise
-----

In .noise the leakage of the off power-down pull-downs and the input pair's gate current flow into the virtual grounds and integrate on Ci1 at every frequency down to 78 Hz. In the clocked circuit that current is cleared every clock and refers to the input as i / (Cs1 fs), a few picovolts. The loop testbench therefore raises a 1 F capacitor from each virtual ground to ground for .noise only. The figure is then OTA1's own input-referred noise, 78 Hz to 20 kHz, an estimate from .noise. Without the capacitors the first circuit read 13.8 uV at tt and 99.4 uV at ff_hot, and with them 7.47, 6.40 and 11.32 uV at tt, ss_cold and ff_hot.

At ff_hot the first circuit's noise was mostly the booster's (a coarse .noise with device contributions, 100 Hz to 10 kHz: 8.5 uV of its 10.6 uV). A booster's input noise moves the folding node, and the sinks' and input pair's output conductance turns that into current. The 4 um sinks lower that conductance and their own flicker. In the same coarse .noise of the new circuit at ff_hot (78 Hz to 20 kHz, 7.6 uV in all, where the testbench's finer sweep gives 6.5 uV) the input pair gives 5.1 uV, the booster 3.9 uV, the PMOS sources 3.0 uV and the sinks 2.8 uV. A larger booster pair would lower its share but loads the folding node (above), so the next step, if the budget needs it, is longer PMOS sources.

Testbench figures
-----------------

Gain and phase margin alone can miss a wrong bias: the first circuit met the locked gain row at ss_cold with two devices out of saturation there. sat_margin_mv names the device with the smallest margin in the run log, and an own row holds it at 50 mV or more at every corner. ota1_step could miss a wrong capacitor ratio, DAC level or polarity, because error_pct is relative to the step the circuit actually made. It now prints step_ratio, the step over VREF Cs1 / Ci1, held by an own row between 0.99 and 1.01.

Results with the 400 um x 1 um input pair
-----------------------------------------

Figures from ota1_loop and ota1_step, schematic, run on 2026-12-25 with `signoff sim signoff/tisma.toml BENCH --corner CORNER -j 1` at tt, ss_cold and ff_hot and `signoff sim benches/crossings.toml BENCH --corner CORNER -j 1` at the crossings of the ranges (ota1_step with `--samples 0` there). The schematic is the one of this note, with OTA2 and the stage-2 top-plate short of OTA2 headroom and settling.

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
   * - dc_gain_db (ota1_gain_corners)
     - at least 66 dB
     - 76.1
     - 75.1
     - 76.4
     - 73.0
     - 78.1
     - 73.4
     - 78.4
     - 75.4
     - 76.4
   * - pm_deg (ota1_stability)
     - at least 60 deg
     - 82.2
     - 77.9
     - 82.8
     - 79.9
     - 81.9
     - 82.4
     - 81.9
     - 77.8
     - 84.0
   * - cm_pm_deg (ota1_cm_stability)
     - at least 45 deg
     - 95.7
     - 95.1
     - 96.9
     - 95.6
     - 94.2
     - 97.9
     - 96.1
     - 97.3
     - 94.8
   * - unity_mhz (ota1_unity)
     - at least 30 MHz at ff_hot
     - 33.1
     - 37.3
     - 31.1
     - 27.6
     - 37.5
     - 30.7
     - 41.2
     - 41.3
     - 27.9
   * - sat_margin_mv (ota1_saturation)
     - at least 50 mV
     - 104
     - 67
     - 63
     - 69
     - 103
     - 61
     - 116
     - 81
     - 93
   * - noise_uv (ota1_noise)
     - at most 7 uV
     - 6.04
     - 5.34
     - 6.52
     - 6.91
     - 5.32
     - 6.56
     - 5.04
     - 5.38
     - 6.44
   * - supply_ua_phase2
     -
     - 433
     - 425
     - 438
     - 432
     - 430
     - 436
     - 435
     - 426
     - 438
   * - error_pct (ota1_settling)
     - at most 0.05 %
     - 0.00019
     - 0.00053
     - 0.00006
     - 0.00037
     - 0.00090
     - 0.00041
     - 0.00018
     - 0.00030
     - 0.00026
   * - step_ratio (ota1_step_ratio)
     - 0.99 to 1.01
     - 1.0012
     - 1.0000
     - 1.0025
     - 1.0026
     - 1.0004
     - 1.0026
     - 1.0000
     - 0.9999
     - 1.0029
   * - worst_error_pct
     -
     - 0.00004
     - 0.00240
     - 0.00083
     - 0.00323
     - 0.00240
     - 0.00212
     - 0.00116
     - 0.00094
     - 0.00177

The fixed-seed mismatch run at tt (8 samples, `signoff sim signoff/tisma.toml ota1_step --corner tt -j 1`) gave error_pct from 0.00007 % to 0.00032 % (limit 0.05 %).

ota1_unity is held at ff_hot only, where Tisma architecture (Blocks) sets the bound. At ss_hot_low and ff_hot_passives_wcs the loop unity gain is 27.6 and 27.9 MHz, because the integrating capacitors are at their largest there and the input pair's gm per current at its lowest. The settling those corners need is met by far (error_pct 0.0004 % and 0.0003 %). Noise is closest to its limit at ss_hot_low (6.91 uV).

OTA1 draws 433 uA at tt in the loop testbench against the 400 uA of Tisma architecture (Blocks). The tail and the two PMOS sources take 400 uA, and the bias branches (IBIAS diode, VBN, VFP and the two booster tails) the other 33 uA.

Design failure: loop unity gain at 85 C with the largest capacitors
-------------------------------------------------------------------

The loop's unity gain was 27.6 MHz at ss_hot_low and 28.0 MHz at ff_hot_passives_wcs, against 30 MHz. Phase 2 sets it, where it is roughly gm1 b / CL, with b = Ci1 / (Ci1 + Cs1 + Cin) and CL the output load plus Ci1 in series with Cs1 + Cin. Cin is mostly the input pair's own gate. At 100 uA each the 400 um x 1 um pair sat in moderate inversion. At ss_hot_low it gave 1.59 mS (gm/Id 16 /V) with 2.17 pF of gate capacitance per side, against Cs1 of 4 pF. Heat lowers gm/Id, and the wcs capacitors raise Cs1, Ci1 and the load together (ff_hot to ff_hot_passives_wcs took 31.1 MHz down to 28.0 MHz), so both crossings fell short.

Raising the tail current would break the budget of Tisma architecture (Blocks), a 200 uA tail with sinks of at least the tail, and a smaller CMFB sense capacitor would disturb the start-up that sets READY at clock 56. The input pair MINP and MINN is now 800 um x 0.5 um in 40 fingers of 20 um, the same 400 um2 of gate, and no other device changed. The same pair in 80 fingers of 10 um gave 2.15 mS (gm/Id 21.5 /V) with 1.41 pF of gate capacitance at ss_hot_low, and the unity gain there rose to 38.4 MHz. A 560 um x 0.72 um pair gave 33.4 MHz at both crossings. These three figures are from PSP's operating point and .ac in the loop testbench's deck, run by hand with ngspice with only the pair changed. The costs are small:

- Power is unchanged, since every current is the same.
- The pair's own saturation margin fell from 241 to 227 mV at ss_hot_low and from 197 to 180 mV at ff_hot_low. It is never the smallest, and the tail gained about 30 mV.
- The phase margin fell by 3 to 5 deg, to 73.6 deg at ss_cold and ss_cold_passives_bcs.
- The gain rose by 2 to 3 dB, and the noise fell at every corner (6.90 to 5.94 uV at ss_hot_low). We did not break the new noise down by device.

The 80-finger layout met every OTA1 row as well, but the wake-up deck at ff_hot stopped with a time step too small at 6.85 us, in reset and well before READY (`signoff sim signoff/tisma.toml wakeup --corner ff_hot --samples 0 -j 1`, 2026-12-26, schematic of commit c6520cd). The 40-finger layout runs to the end. The two differ only in their finger count and junctions, so we take the stall for one of the known numerical stalls of the PSP models and not for a fault of the circuit.

The table gives every OTA1 figure on the schematic of commit 85256f7, run on 2026-12-26 with `signoff sim signoff/tisma.toml BENCH --corner CORNER --samples 0 -j 1` at tt, ss_cold and ff_hot and `signoff sim benches/crossings.toml BENCH --corner CORNER --samples 0 -j 1` at the crossings.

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
   * - dc_gain_db (ota1_gain_corners)
     - at least 66 dB
     - 78.6
     - 78.0
     - 78.6
     - 75.3
     - 81.0
     - 75.5
     - 81.2
     - 78.2
     - 78.5
   * - pm_deg (ota1_stability)
     - at least 60 deg
     - 78.5
     - 73.6
     - 80.6
     - 76.1
     - 77.4
     - 79.3
     - 79.6
     - 73.6
     - 81.1
   * - cm_pm_deg (ota1_cm_stability)
     - at least 45 deg
     - 97.1
     - 97.2
     - 97.9
     - 97.2
     - 95.7
     - 99.1
     - 97.3
     - 98.7
     - 96.2
   * - unity_mhz (ota1_unity)
     - at least 30 MHz
     - 45.7
     - 54.2
     - 41.5
     - 37.7
     - 54.6
     - 40.9
     - 58.4
     - 60.0
     - 37.2
   * - sat_margin_mv (ota1_saturation)
     - at least 50 mV
     - 104
     - 67
     - 63
     - 70
     - 102
     - 61
     - 116
     - 82
     - 93
   * - noise_uv (ota1_noise)
     - at most 7 uV
     - 5.12
     - 4.42
     - 5.63
     - 5.94
     - 4.39
     - 5.67
     - 4.18
     - 4.43
     - 5.59
   * - supply_ua_phase2
     -
     - 433
     - 426
     - 438
     - 432
     - 430
     - 436
     - 435
     - 426
     - 438
   * - error_pct (ota1_settling)
     - at most 0.05 %
     - 0.00026
     - 0.00060
     - 0.00005
     - 0.00020
     - 0.00094
     - 0.00017
     - 0.00017
     - 0.00035
     - 0.00001
   * - step_ratio (ota1_step_ratio)
     - 0.99 to 1.01
     - 0.9989
     - 0.9993
     - 0.9990
     - 0.9992
     - 0.9991
     - 0.9990
     - 0.9991
     - 1.0855, missed
     - 0.9992
   * - worst_error_pct
     -
     - 0.00053
     - 0.00255
     - 0.00004
     - 0.00015
     - 0.00248
     - 0.00102
     - 0.00113
     - 0.00024
     - 0.00041

The fixed-seed mismatch run at tt (8 samples, `signoff sim signoff/tisma.toml ota1_step --corner tt --samples 8 -j 1`, same day and schematic) gave error_pct from 0.00023 % to 0.00036 % (limit 0.05 %).

The step ratio is missed at ss_cold_passives_bcs. With the input at mid-scale each clock adds about -11 mV to the output whatever the DAC bit, and the -FS input moves the output by 0.127 V instead of 0.267 V. The same deck with the 400 um x 1 um pair gives 1.086 too, and the step ratio there was 1.000 on the circuits of 2026-12-25, so OTA1 is not the cause. The fault is recorded in Crossings of the ranges.

The whole macro was checked on the same schematic on 2026-12-26. The modulator bench at tt (`signoff sim signoff/tisma.toml modulator --corner tt --samples 0 -j 1`) gave a ones density of 0.630 (0.61 to 0.64), 0.8195 mW (at most 1.0 mW), a loop error of 0.326 % (at most 2 %) and no wrong decision in 199, with READY at clock 57 of the run and two restarts. The wake-up deck at ff_hot (`signoff sim signoff/tisma.toml wakeup --corner ff_hot --samples 0 -j 1`) gave READY at clock 56, OTA1 within 1.023 mV and OTA2 within 1.005 mV of their settled values (limit 10 mV), against 1.025 and 1.007 mV with the earlier pair.

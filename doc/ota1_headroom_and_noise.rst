OTA1 headroom, gain and noise
=============================

OTA1 is a folded cascode with PMOS inputs (400 um x 1 um each), NMOS folding sinks and a PMOS cascode load. Only the NMOS cascode (MNCP, MNCN) is gain-boosted. Each booster is a PMOS pair (MGR on the reference VFP, MGF on the folding node) with an NMOS mirror load (MGD, MGO), and its output drives the cascode gate. VFP is 5 uA through an rppd resistor.

Every device of the signal path and the gain boost must keep 50 mV between Vds and Vdsat at every corner, and the loop testbench prints the smallest of these margins (sat_margin_mv, from PSP's vsat in both phases), which a wrong bias fails.

Design failure: devices out of saturation and gain lost at ff_hot
-----------------------------------------------------------------

The first circuit gave 63.4, 65.4 and 55.3 dB at tt, ss_cold and ff_hot. The sinks had 17 mV of margin at tt and -32 mV at ff_hot, the PMOS sources about 20 mV everywhere, and the booster's input device on the folding node (MGF) -44, -30 and -63 mV (ota1_loop, schematic, `signoff sim signoff/tisma.toml ota1_loop --corner CORNER` on 2026-12-25, before the change).

MGF's margin is set by Vsg(MGF) - Vgs(MNC) - Vdsat(MGF), because its source follows the folding node up by one Vsg and its drain sits one cascode Vgs above it. A larger input pair only lowers Vsg, so the cure has to come from the thresholds and the cascode. The changes are:

- Sinks of 160 um x 4 um (W/L 40), for a lower Vdsat and for gain and flicker, with the bias diodes MBN and MB3 at the same length.
- VFP raised from 0.19 to 0.26 V at tt (rppd 106 um long), so the sinks keep their margin at ff_hot.
- The cascode at 120 um x 1 um. The longer channel has a lower threshold, which lowers Vgs(MNC) by about 80 mV.
- The booster pair at 5 um x 1 um with its wells on VDDA. The body effect raises |Vt| of MGF by about 90 mV, and the narrow device runs at a higher Vsg.
- The booster mirror at 2 um x 2 um, for less flicker.
- The source-bias diode MBPC at 1 um x 1.5 um, which gives the PMOS sources 110 to 145 mV of margin.

Design failure met on the way: the booster loop
-----------------------------------------------

A first attempt used a 40 um x 2 um booster pair with its wells on VDDA and an 8 um x 4 um mirror. The phase margin fell to 39, 30 and 45 degrees, because the mirror pole came down near the loop's unity gain. With the mirror back at 2 um x 1 um the loop at ff_hot in phase 1 peaked by 10.9 dB at 95 MHz and the phase-margin search found -93 degrees. With its wells on VDDA the pair's gate-to-bulk capacitance is no longer bootstrapped by its source and loads the folding node, which pushes the booster's local loop toward oscillation. A small pair (5 um x 1 um) keeps that capacitance small, and the booster's noise is harmless at this size (below).

Noise
-----

In .noise the leakage of the off power-down pull-downs and the input pair's gate current flow into the virtual grounds and integrate on Ci1 at every frequency down to 78 Hz. In the clocked circuit that current is cleared every clock and refers to the input as i / (Cs1 fs), a few picovolts. The loop testbench therefore raises a 1 F capacitor from each virtual ground to ground for .noise only. The figure is then OTA1's own input-referred noise, 78 Hz to 20 kHz, an estimate from .noise. Without the capacitors the first circuit read 13.8 uV at tt and 99.4 uV at ff_hot, and with them 7.47, 6.40 and 11.32 uV at tt, ss_cold and ff_hot.

At ff_hot the first circuit's noise was mostly the booster's (a coarse .noise with device contributions, 100 Hz to 10 kHz: 8.5 uV of its 10.6 uV). A booster's input noise moves the folding node, and the sinks' and input pair's output conductance turns that into current. The 4 um sinks lower that conductance and their own flicker. In the same coarse .noise of the new circuit at ff_hot (78 Hz to 20 kHz, 7.6 uV in all, where the testbench's finer sweep gives 6.5 uV) the input pair gives 5.1 uV, the booster 3.9 uV, the PMOS sources 3.0 uV and the sinks 2.8 uV. A larger booster pair would lower its share but loads the folding node (above), so the next step, if the budget needs it, is longer PMOS sources.

Testbench figures
-----------------

Gain and phase margin alone can miss a wrong bias: the first circuit met the locked gain row at ss_cold with two devices out of saturation there. sat_margin_mv names the device with the smallest margin in the run log, and an own row holds it at 50 mV or more at every corner. ota1_step could miss a wrong capacitor ratio, DAC level or polarity, because error_pct is relative to the step the circuit actually made. It now prints step_ratio, the step over VREF Cs1 / Ci1, held by an own row between 0.99 and 1.01.

Results
-------

RESULTS_TABLE

OTA1 now draws SUPPLY uA at tt in the loop testbench, against the plan's 400 uA (the first circuit drew 429 uA).

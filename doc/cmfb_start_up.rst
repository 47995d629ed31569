Common-mode start-up of the OTAs
================================

Each OTA sets its output common mode with a switched-capacitor CMFB. A sense capacitor Cc runs from each output to the control node CMC, and in phase 1 a sampling capacitor Cs is charged between VCMO and VBN, to be placed beside Cc in phase 2. CMC drives part of the folding sinks, and the rest of each sink is biased from VBN. In power-down both outputs and CMC are pulled to VSSA, so every capacitor of the CMFB starts a wake-up empty, and the loop must bring CMC from 0 V to its working level while the integrators are held in reset.

.. list-table::
   :header-rows: 1

   * - OTA
     - Cc (pF)
     - Cs (pF)
     - Sink on CMC
     - Sink on VBN
   * - OTA1
     - 0.6
     - 0.15
     - 40 um x 4 um
     - 265 um x 4 um
   * - OTA2
     - 0.22
     - 0.074
     - 6 um x 4 um
     - 24 um x 4 um

Failure
-------

Once the wake-up deck ramped its sources from 0 V and ran to the end at tt and ss_cold (`signoff sim signoff/tisma.toml wakeup --corner tt,ss_cold --samples 0` on 9585f51, 2026-12-25, schematic), OTA1's output common mode rose to the rail at clock 9 and came down over the next 25 clocks. At READY it still moved by 1 to 2 mV a clock, so the bench could not extrapolate a settled value (ratio 1.036 at tt, 1.022 at ss_cold) and no wake-up row had a figure. The earlier runs had hidden it, because the deck stopped early at tt, found no operating point at ss_cold, and settled in time at ff_hot (1.34 mV).

Half of each sink was on CMC, 2 x 160 um x 4 um in OTA1. That gate area is roughly 13 to 19 pF on CMC against 1.2 pF of sense and 0.3 pF of sampling capacitance, so each clock moved CMC by under 2 % of its error, and charging it from 0 V took the whole reset and more. OTA2 had the same ratio (2 x 15 um x 4 um).

Fix
---

- The CMFB part of each sink is now an eighth of it in OTA1 and a fifth in OTA2, which cuts the gate area on CMC by 8 and 5 times. The same total width keeps each sink's current and saturation margin.
- The VBN part of OTA1's sink was trimmed from 280 um to 265 um, so that CMC balances near VBN. With the smaller lever the output common-mode error in the loop testbench would otherwise have grown from 10 mV to 46 mV at tt.
- READY now rises at clock 56 (the sequencer's READY_CLOCK), not 36, within the specification's 64. With the smaller CMC part alone and READY at 36, the wake-up deck read OTA1 at 0.64 mV at tt and 1.71 mV at ff_hot, but at ss_cold the common mode was still moving by 0.6 mV a clock after an overshoot and the bench's extrapolation failed (ratio 1.53).

After the change the OTA loop testbenches give (`signoff sim signoff/tisma.toml ota1_loop ota2_loop --corner tt,ss_cold,ff_hot --samples 0` on 2026-12-25, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - OTA1 output common mode against VCMO (mV)
     - -10
     - -14
     - -8
   * - OTA1 gain (dB)
     - 76.2
     - 75.2
     - 76.5
   * - OTA1 unity gain (MHz)
     - 33.1
     - 37.3
     - 31.1
   * - OTA1 common-mode phase margin (deg)
     - 97.3
     - 97.3
     - 98.2
   * - OTA1 saturation margin (mV)
     - 104
     - 67
     - 63
   * - OTA1 input noise (uV)
     - 6.03
     - 5.33
     - 6.51
   * - OTA2 output common mode against VCMO (mV)
     - +9
     - +18
     - -3
   * - OTA2 common-mode phase margin (deg)
     - 69.3
     - 66.9
     - 71.8
   * - OTA2 saturation margin (mV)
     - 53
     - 41
     - 64

OTA2's smallest margin, on the CMFB part of its sink at ss_cold, fell from 47 to 41 mV because CMC now sits 18 mV higher. OTA2 has no saturation row, and its gain and settling rows are met.

With READY at 56, a 62-clock wake-up deck gave the figures below (`signoff sim signoff/tisma.toml wakeup --corner tt,ss_cold,ff_hot --samples 0` on the circuit of aa098e0, 2026-12-25, schematic). The ss_cold run stopped in the clock after READY (note "Operating point of the whole macro at ss_cold"), and its figures were read by running benches/wakeup_post.tcl on its record, which reaches READY. Over the last eight clocks before READY at ss_cold, the common modes of OTA1 and OTA2 stayed within 0.2 mV and 0.3 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wakeup_ready (clocks)
     - 56
     - 56
     - 56
   * - wakeup_ota1 (mV)
     - 0.401
     - 0.261
     - 1.025
   * - startup_ota2 (mV)
     - 0.408
     - 0.290
     - 1.007

The modulator bench with the same circuit (`signoff sim signoff/tisma.toml modulator --corner tt,ss_cold --samples 0`, 2026-12-25) gave a ones density of 0.620 and 0.625, loop_error 0.332 % and 0.42 %, no wrong decisions, and 0.819 mW at tt, with 0 and 8 restarts.

Wake-up figures from the modulator bench
----------------------------------------

The wake-up rows are now read from the modulator bench, which starts in power-down, releases PD at 100 ns and wakes the macro before it converts, so one run a corner gives both the wake-up and the conversion figures. The wake-up deck has been retired. READY's clock count comes from the sequencer's transistor deck that the bench runs beside the core, and the run fails if that count differs from the co-simulated sequencer's. The OTA errors are read from the bench's record with the definition above, at the CLK edge that raises READY (note "Simulation time of the whole macro", section "Wake-up readings").

The figures below come from `signoff sim signoff/tisma.toml modulator --corner CORNER --samples 0 -j 1` on commit 04942b7, 2026-12-26, schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - wakeup_ready (clocks)
     - 56
     - 56
     - 56
   * - wakeup_ota1 (mV)
     - 0.009
     - 0.053
     - 0.033
   * - startup_ota2 (mV)
     - 0.012
     - 0.040
     - 0.019
   * - Largest move of an OTA1 output over the eight clocks before READY (mV)
     - 0.035
     - 0.207
     - 0.077
   * - Largest move of an OTA2 output over the eight clocks before READY (mV)
     - 0.057
     - 0.248
     - 0.041

The wake-up deck had read 0.40, 0.23 and 1.02 mV for OTA1. It read the outputs where its own READY crossed half the supply, after the clock edge, where the edge's kicks are already under way. Read at that crossing, the modulator bench's records give 4.47, 6.84 and 3.45 mV for OTA1, which at tt, where we looked at the waveforms, is almost all the kick of RST's edge. The co-simulated flops switch RST within picoseconds of the edge.

Integrator steps against the loop equations
===========================================

The ones density at +0.25 FS can come close to its row with a loop that is built wrongly (an ideal loop whose stage-2 DAC kept 77 % of the last bit gave 0.59 to 0.62), so the modulator bench also checks each integrator's step in every clock after READY.

The bench reads the differential outputs of OTA1 (v1) and OTA2 (v2) once a clock, at the last simulated point before PHI2E starts to fall (below 90 % of the supply). At ss_cold PHI2E falls about 1 ns after the next CLK edge, so a fixed instant before the edge would read stage 2 before its phase had ended. With the input vin (0.2 V differential), the bit y of the clock (plus or minus 1, the DAC level y VREF) and the capacitor counts in units (Cs1 12, Ci1 72, Cs2 3, Cd2 1, Ci2 6), the loop equations give

- stage 1: v1[k] - v1[k-1] = (Cs1/Ci1) (vin - y[k] VREF)
- stage 2: v2[k] - v2[k-1] = (Cs2/Ci2) v1[k-1] - (Cd2/Ci2) y[k] VREF

Stage 2 samples the output that stage 1 held from the clock before. loop_error_pct is the rms of the measured step minus the predicted step, over the rms predicted step, in percent, for the worse of the two stages. wrong_decisions counts clocks whose bit disagrees with the sign of OTA2's differential output at the last simulated point before STROBE rises, for outputs beyond 2 mV. That is twice the 1 mV that the comparator rows decide within 10 ns, so a judged bit has no doubtful sign.

Expected error of a correct loop
--------------------------------

A correct loop still differs from the equations through the OTAs' finite gain A and the capacitance Cp at each virtual ground. Per clock, the step is short by (Ci + Cs + Cd + Cp) / (A Ci) and the integrator leaks (Cs + Cd + Cp) / (A Ci) of its output. One cap_cmim unit is 0.331 pF and the kit's model has no plate parasitic, so Cp is the input pair's gate capacitance (gate area times 15.4 fF/um2 for the lv oxide of 2.24 nm, two thirds of it in saturation), the switch junctions and the wire-load estimates at the bottom plate and the virtual ground.

.. list-table::
   :header-rows: 1

   * - Stage
     - Cs, Cd, Ci (pF)
     - Cp (pF)
     - A
     - Step short by
     - Leak against the rms step
   * - 1
     - 3.97, none, 23.8
     - 4.2 (400 um x 1 um pair, 40 fF of wiring)
     - 75.6 dB (ss_cold)
     - 0.022 %
     - 0.009 %
   * - 2
     - 0.99, 0.33, 1.99
     - 0.25 (40 um x 0.5 um pair, 20 fF of wiring)
     - 56.3 dB (ff_hot)
     - 0.27 %
     - 0.16 %

A is the lowest DC gain of the three corners in the loop testbenches (`signoff sim signoff/tisma.toml ota1_loop ota2_loop comparator clockgen --corner CORNER -j 1`, schematic, 2026-12-25): OTA1 gave 76.8, 75.6 and 77.2 dB and OTA2 57.5, 58.4 and 56.3 dB at tt, ss_cold and ff_hot. The leak is taken on the largest output (0.2 V for v1, 0.133 V for v2 in the ideal loop at +0.25 FS) against the rms predicted step (0.129 V and 0.099 V). Finite gain and plate parasitics therefore account for about 0.03 % in stage 1 and 0.43 % in stage 2.

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1
     - Stage 2
     - wrong_decisions (judged)
   * - tt
     - 0.034 %
     - 0.572 %
     - 0 (197)
   * - ss_cold
     - 0.019 %
     - 0.620 %
     - 0 (198)
   * - ff_hot
     - 0.021 %
     - 0.481 %
     - 0 (197)

These come from the records of the three runs named in the note "Simulation time of the whole macro", analysed with `tclsh benches/modulator.tcl -analyse`. Stage 2 is within 0.2 % of the finite-gain estimate at every corner.

The limit
---------

We hold loop_error_pct at 2 %. That is between four and five times the error that finite gain and plate parasitics explain, which leaves room for OTA2's settling, charge injection and the integration error of the bench's tolerance (reltol=1e-3), and three times the worst figure measured. It still fails a stage-2 DAC that keeps 1.6 % of the last bit (a test of the measurement script holds this), three times the stage-2 memory that the DAC bench allows. In the ideal loop the stage-2 error is 1.31 times a small kept share, so the 5 to 12 % that a share-pulse-only clear of Cd2 leaves at ss_cold gives 6.6 to 16 %, and the first circuit's 77 % gives 30 %.

Bench failure: reading on the switch edge
-----------------------------------------

The first full run at ss_cold read the outputs at the last point above half the supply on PHI2E's falling edge and gave 2.57 % for stage 2 (0.09 % for stage 1). A fit of the per-clock errors put it on the previous bit, like a stage-2 DAC keeping 1.6 % of it. An 8-clock rerun of one segment with the stage-2 nodes saved showed the cause: at that point PHI2E was at 0.59 V and the virtual-ground switches were already injecting charge, which moved DAC2P, the plates and OTA2's output by tens of millivolts, by an amount that depends on the DAC levels. 0.33 ns earlier every node was still at its settled value. Read before the edge starts, the same record gives 0.62 % (0.61 % with the threshold at 97 % of the supply).

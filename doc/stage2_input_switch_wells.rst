Wells of the stage-2 input switches
===================================

Each stage-2 input switch is a transmission gate from OTA1's output to the top plate of Cs2, closed on phi1. The NMOS (4 um x 2 um) covers the low part of OTA1's swing and the PMOS (16 um x 2 um) the high part.

Design failure: wells on OTA1's outputs
---------------------------------------

The first circuit tied each PMOS well to its own input, OTA1's output, to avoid the body effect. In phase 2 the top plate follows the stage-2 top-plate short while OTA1's output moves on its own, so the drain-to-well junction can be forward-biased, by up to about 0.3 V in the first circuit's waveforms (not rerun here). The well also loaded OTA1's output with its capacitance to the substrate.

The wells are now on VDDA. To make up for the body effect the PMOS is twice as wide as before (8 um to 16 um).

We checked the gate at ss_cold with a DC deck of stage2_switches alone, built on the sign-off models of that corner (PHI1 high, 1 mV across the switch, input from 0.29 to 0.91 V, run by hand with ngspice on 2026-12-25, schematic).

.. list-table::
   :header-rows: 1

   * - Input (V)
     - 0.29
     - 0.45
     - 0.55
     - 0.60
     - 0.65
     - 0.70
     - 0.80
     - 0.91
   * - On-resistance (kohm)
     - 2.0
     - 3.5
     - 5.1
     - 5.4
     - 5.3
     - 4.6
     - 3.1
     - 2.2
   * - Larger overdrive of the two devices (V)
     - 0.45
     - 0.27
     - 0.16
     - 0.11
     - 0.16
     - 0.22
     - 0.33
     - 0.46

The worst on-resistance, 5.4 kohm on Cs2 (1 pF), is a time constant of 5.4 ns against a phase of 86 ns, so the stage settles. The overdrive rule is not met: near 0.60 V, inside OTA1's swing at ss_cold, both devices have only 0.11 V. A wider PMOS does not help, because its threshold with the well on VDDA is what limits it, and a longer PMOS (4 um and 6 um were tried in the same deck) did not lower its threshold. A longer NMOS does. At 20 um x 10 um the NMOS leaves at least 0.152 V everywhere with 3.7 kohm at worst, but its gate adds about 1.4 pF a switch to PHI1, which the clock generator would have to drive. That change is not made yet.

Stage-2 feedback DAC
====================

Cd2 (one cap_cmim unit a side) sits between the stage-2 bottom plate and the DAC node DAC2P or DAC2N. In phase 2 the dac cell drives DAC2P and DAC2N to VREF and VSSA as D selects, and Cd2 moves VREF Cd2 of charge into OTA2's virtual ground. In phase 1 the switch MS2 (NMOS, W 2 um, L 1 um, gate on PHI1) shorts DAC2P to DAC2N while phi1e holds both bottom plates at VCMI2. Both top plates then start every phase 2 from the same voltage, so the differential charge does not depend on the last bit. phi1e opens the bottom plates 2 ns before phi1 opens MS2, so the short injects no charge into the stage.

The dac cell has a new port, PHI1, after DB. Every instance of the cell was changed to match (the modulator level, the OTA testbenches and both sampler testbenches).

Design failure: charge of the last bit left on Cd2
--------------------------------------------------

In the first circuit MS2 was a minimum-length NMOS 1 um wide on SHARE, the 3 ns pulse between the phases. With the bottom plates floating the short moved no charge, and with them held a 3 ns pulse through 6 to 8 kohm on Cd2 is still too short at ss_cold. OTA2's step then depended on whether D flipped. The DAC testbench of that time held Cd2's bottom plate on an ideal source, which hid the fault.

We short the top plates for the whole of phase 1, with L of 1 um for overdrive at 0.4 V and ss_cold. The old switch is kept as a planted fault (tests/cases/cd2_share_only.patch, under Planted fault below).

The share switch of Cs1 (MS1) had the same history. Its pulse now lies in phase 1 (2.5 to 5.5 ns after CLK rises) with the bottom plates held, so it moves real charge between two 4 pF plates in 3 ns. At 4 um it left 278 mV between TOP1P and TOP1N at ss_cold, at 16 um it leaves 74 mV (dac testbench, schematic, `signoff sim signoff/tisma.toml dac --corner ss_cold` on 2026-12-25, before and after the change). That is far from the 0.54 V that would forward-bias the sampler's drain junction, so no row holds it.

Testbench
---------

The dac testbench runs stage 1's DAC switches into Cs1 with the virtual grounds on a 0.3 V source, and stage 2 as in the modulator: stage2_switches, Cs2, Cd2, OTA2 with Ci2, the comparator as OTA2's load, and the bias cell. OTA1's outputs are held at their common mode through 50 ohm, so Cs2 brings no differential charge and every step of OTA2 comes from Cd2. Cd2's bottom plates reach OTA2 only through the stage-2 switches. D follows 24 clocks of a 16-bit LFSR (seed 0xACE1, typed out by benches/dac_stage2_pattern.tcl), with a bit inverted whenever OTA2 would move more than two steps from zero, which gives 12 flips and 9 repeats over clocks 2 to 22.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Slip it catches
   * - stage2_memory_pct
     - difference of OTA2's mean step between flips and repeats, over the mean step
     - Cd2 keeping part of the last bit
   * - stage2_step_ratio
     - mean step over VREF Cd2 / Ci2
     - a wrong unit count or DAC level
   * - stage2_sign_errors
     - steps whose sign disagrees with D
     - swapped D and DB, or swapped DAC nodes
   * - dac_settle_pct
     - Cs1 voltage 20 ns into phase 2 against its end, in % of VREF
     - a weak reference switch
   * - dac_share_residue_mv
     - TOP1P minus TOP1N 6 ns after CLK rises
     - a share switch too weak for its pulse

Each measure starts from a marker value, and the testbench prints no figure if a measure did not run.

Results
-------

Figures from the dac testbench, schematic, run on 2026-12-25 with `signoff sim signoff/tisma.toml dac --corner CORNER -j 1` at tt, ss_cold and ff_hot and `signoff sim benches/crossings.toml dac --corner CORNER -j 1` at the crossings of the ranges. OTA2 and the top-plate short MTOP are those of OTA2 headroom and settling.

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
   * - stage2_sign_errors (stage2_sign)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - dac_settle_pct
     - at most 0.01
     - 0.0053
     - 0.0056
     - 0.0055
     - 0.0056
     - 0.0065
     - 0.0046
     - 0.0045
     - 0.0041
     - 0.0070
   * - dac_share_residue_mv
     -
     - 0.8
     - 73.9
     - 0.1
     - 39.5
     - 0.5
     - 1.1
     - 0.1
     - 43.6
     - 0.1

OTA2's step is within 0.91 % of VREF Cd2 / Ci2 at the end of phase 2 at every corner and within 0.5 % at the three corners of the specification, which covers its 1 % settling. The smallest margin is at ss_hot_low (0.9909 against 0.99). The first OTA2 missed stage2_step there (0.9825) and stage2_memory at ff_hot_low (0.555); OTA2 headroom and settling gives the cause and the fix.

Planted fault
-------------

The fault of tests/cases/cd2_share_only.patch is run by the faults check as a [[fault]] on stage2_memory. That check was started once (`signoff run signoff/tisma.toml --only faults -j 1` on 2026-12-25) and its patched runs failed the row at tt and ss_cold, but it was stopped during its run of the unpatched project, which simulates every row including the whole macro. The patch was then applied to a copy of this tree with the final OTA2 and stage-2 switches, and the testbench run there (`signoff sim signoff/tisma.toml dac --corner tt,ss_cold,ff_hot -j 1` on 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Corner
     - Step after a flip (V)
     - Step after a repeat (V)
     - stage2_memory_pct
   * - tt
     - 0.1337
     - 0.1311
     - 1.97 (fails)
   * - ss_cold
     - 0.1575
     - 0.1035
     - 39.7 (fails)
   * - ff_hot
     - 0.1330
     - 0.1327
     - 0.17

At ff_hot the 3 ns pulse through the fast minimum-length switch still clears Cd2, so the fault shows at the two slower corners only.

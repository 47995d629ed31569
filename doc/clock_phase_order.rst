Clock phase order against the timing table
==========================================

The clock generator follows the phase order of the timing table in the architecture: PHI1E rises first and holds the Cs1 bottom plates, SHARE then shorts the two top plates, and PHI1 turns the sampler on after SHARE has fallen. Phase 2 starts after PHI1 has fallen, and PHI1E starts only after PHI2 has fallen.

The edges come later than the table's, because the whole sequence is built from delay chains behind the CLK edge. The clockgen testbench gave these edges, in ns after CLK rises (`signoff sim signoff/tisma.toml clockgen --corner tt,ss_cold,ff_hot --samples 0 -j 1`, schematic, 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Edge
     - Table
     - tt
     - ss_cold
     - ff_hot
   * - PHI1E rises
     - 2
     - 8.3
     - 11.0
     - 6.6
   * - SHARE
     - 2.5 to 5.5
     - 9.0 to 12.5
     - 12.1 to 16.5
     - 7.2 to 10.1
   * - PHI1 rises
     - 7
     - 14.9
     - 19.6
     - 12.0
   * - STROBE rises
     - 20
     - 26.6
     - 38.2
     - 18.0
   * - PHI1E, PHI1 fall
     - 93, 95
     - 98.3, 100.2
     - 98.7, 101.4
     - 98.1, 99.6
   * - PHI2E, PHI2 rise
     - 100
     - 103.1, 103.3
     - 105.2, 105.4
     - 101.9, 102.0
   * - PHI2E, PHI2 fall
     - 189, 191
     - 195.9, 197.6
     - 196.2, 198.6
     - 195.7, 197.1
   * - Smallest non-overlap
     - 1.5 at ff_hot
     - 2.00
     - 2.51
     - 1.64
   * - Smallest lead of an early phase
     - 1
     - 1.73
     - 2.44
     - 1.34

SHARE starts 0.28 to 0.47 ns after PHI1E has reached 90 % of the supply, and ends 1.6 to 2.5 ns before PHI1 rises. Phase 2 is 94.3 ns wide at tt and ends 1.7 to 3.3 ns after the next CLK edge, which the gap of 4.5 to 7.1 ns to the next PHI1E still covers. The crossings of the ranges keep the same order (note "Crossings of the ranges").

Design failure: share pulse before the bottom plates were held
--------------------------------------------------------------

The first clock generator derived SHARE from the end of phase 2, and PHI1E and PHI1 both started after the last delay stage, 0.1 to 0.25 ns apart. In the modulator runs on that circuit at ss_cold SHARE was high from 7.2 to 11.3 ns and PHI1E rose at 14.6 ns, so the pulse shorted top plates whose bottom plates floated and moved no charge (design-review finding 10), and the floating bottom plates went to -0.14 V. The clock generator was reworked so that the pulse sits between PHI1E and PHI1, with every stack node of its gates given a path to a rail (note "Stack nodes with a path to a rail").

The modulator rows of the note "Simulation time of the whole macro" were run on the first clock generator. The CI run of the README's Results table is on this one.

Clock phase order against the timing table
==========================================

The clock generator still follows the phase order of the first plan. Phase 2 ends on the rising CLK edge, SHARE is a pulse derived from the end of phase 2, and PHI1E and PHI1 both start after the last delay stage, 0.1 to 0.25 ns apart. The timing table of the architecture asks instead for PHI1E at 2 ns, SHARE from 2.5 to 5.5 ns with the bottom plates held, PHI1 at 7 ns, and phase 2 ending at 189 and 191 ns, before the next CLK edge.

The clockgen testbench gave these edges, in ns after CLK rises (`signoff sim signoff/tisma.toml ota1_loop ota2_loop comparator clockgen --corner CORNER -j 1`, schematic, 2026-12-25, with the stack-node devices of the note "Stack nodes with a path to a rail"):

.. list-table::
   :header-rows: 1

   * - Edge
     - Table
     - tt
     - ss_cold
     - ff_hot
   * - PHI2E, PHI2 fall
     - 189, 191
     - 0.5, 2.2
     - 0.8, 3.2
     - 0.4, 1.7
   * - SHARE
     - 2.5 to 5.5
     - 5.2 to 8.4
     - 7.2 to 11.3
     - 4.1 to 6.8
   * - PHI1E rises
     - 2
     - 11.1
     - 14.6
     - 8.9
   * - PHI1 rises
     - 7
     - 11.2
     - 14.9
     - 9.0
   * - STROBE rises
     - 20
     - 29.4
     - 41.9
     - 20.3

SHARE therefore ends before PHI1E holds the Cs1 bottom plates, so the share pulse still moves no charge (design-review finding 10), and PHI1 follows PHI1E by 0.1 to 0.25 ns instead of 5 ns. In the modulator runs at ss_cold the floating Cs1 bottom plates went to -0.14 V during the pulse. The loop itself is not affected, because phase 2 still lasts 91 ns with non-overlap at both ends, and the modulator rows are met at all three corners. The phase order is not changed yet.

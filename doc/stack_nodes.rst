Stack nodes with a path to a rail
=================================

Every two-input NAND and NOR of the clock generator, and the NOR latch behind the comparator, has a node between its two series transistors. Each such node has a minimum device (W 0.15 um, L 0.13 um) that gives it a path whenever the series transistor on the rail side is off:

- in the clock generator the device joins the node to the gate's own output and is gated like the rail-side transistor, so the node follows the output, which is then driven to the opposite rail;
- in the comparator's latch it is an NMOS from the node between the two series PMOS to VSSD, gated like the upper PMOS.

The added device leaves the logic unchanged, and with both series transistors steady it carries no current. The three-high PMOS stacks of the clock gates (cg_x, cg_y and cgb_x, cgb_y) have one such device on each node.

Design failure: floating stack nodes
------------------------------------

With both series transistors off a stack node had no path to any source. Gate coupling left it below VSSD, and it stayed there until the next edge. We ran the first 1.19 us of the modulator deck at ss_cold with every node saved (the first segment of `signoff sim signoff/tisma.toml modulator --corner ss_cold`, schematic, 2026-12-25) and listed the nodes outside the rails. In the clock generator, ss_x and ms_x were below -0.1 V for 33 % of the run, mr_x for 17 %, sr_x for 9 % (it sat at -0.25 V when ngspice stopped), and cg_y, cgb_y and mq_x reached -0.24 to -0.29 V. That segment stopped with a time step too small at 1.185 us.

With a first set of added devices (each node to the opposite rail, gated like the rail-side transistor, in the clock generator of the first phase order) the same segment ran to its end at 1.71 us, and no stack node of the clock generator left the rails by more than 0.1 V. Four driven gate outputs still overshoot at an edge, by up to 0.23 V (m at the first operating point and mb when EN rises) and 0.14 V below VSSD (d1, d2). This is one case, so we do not claim that the floating nodes started the stalls. The modulator runs on this circuit still stall now and then (see the note on simulation time).

Nodes we did not change
-----------------------

The same listing found these nodes outside the rails in cells that this change leaves alone:

.. list-table::
   :header-rows: 1

   * - Node
     - Lowest
     - Below -0.1 V
     - Note
   * - dac: un_x, up_x
     - -0.34 V, -0.14 V
     - 12 %, 3 %
     - series-switch stack nodes of the DAC
   * - sampler_core: hcp, hcn
     - -0.23 V
     - 7 %
     - the plate switches' bootstrap
   * - ota1: cbp, cbn, ctp, ctn
     - -0.32 V
     - 1.3 %
     - SC-CMFB capacitor plates in the gap between the phases, as in any switched-capacitor circuit
   * - Cs1 bottom plates (bot1p, bot1n)
     - -0.14 V
     - 0.6 %
     - floating while SHARE is high, because SHARE ends before PHI1E rises

In the wake-up and power-down benches the sequencer's standard cells are kit cells, whose stack nodes cannot be changed here.

The order of SHARE and PHI1E is described in the note "Clock phase order against the timing table".

Design review findings
======================

The plan was reviewed before any circuit existed, by reading and arithmetic. Each finding below changed the plan, and each has a test or a run in this tree that shows whether the circuit now holds. A second reading of the plan found three more cases, which follow the table. Figures name the run that made them; runs are listed in the README.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 200 uA OTA1 cannot settle a full-scale DAC step in 80 ns, because each output slews with only 50 uA and the linear tail is slow at ff_hot.
     - fatal
     - OTA1 has a 200 uA tail, folding sinks of at least the tail and about 400 uA in all. The step and the input-at-minus-FS case are defined in the bench.
     - ota1_settling at every corner and ota1_settling_mismatch (bench ota1_step), power (bench modulator)
   * - 2
     - The grounded-gate cascode on the reset path of G sees up to 1.46 V at Vin = 0 while node X floats near the threshold, and 2.44 V on its drain junction with its well at VDDA.
     - fatal
     - X is clamped to VSSA in track and the cascode's well is tied to X.
     - sampler_stress at every corner (bench sampler), and the stress script's test of a cascode 1.46 V below its source at 1.2 V, which must report 1.22
   * - 3
     - M1's drain starts each track at the last DAC level, so moving W first forward-biases the drain junction and a fast fall of G puts up to 1.92 V across gate and drain. A bare Cs1 load hides this.
     - serious
     - The share pulse brings both Cs1 input plates to 0.40 V before track. G falls in 2 ns or more, with W before or with it. The sampler bench loads each half with Cs1, its DAC switch on a seeded pattern and the share switch.
     - sampler_stress and sampler_sfdr (bench sampler)
   * - 4
     - A stress figure taken over the gate-only variant fails by construction, since its gate-well voltage reaches 2 VDDA - Vwb - Vin.
     - serious
     - The comparison has its own bench at tt, and the stress figure covers the gate-and-bulk sampler alone.
     - sampler_stress (bench sampler), sampler_advantage (bench sampler_compare)
   * - 5
     - Minimum-length switches passing mid-supply are subthreshold at ss_cold, so the stage-2 input, reset and SC-CMFB switches are far too slow.
     - serious
     - Every switch keeps 0.15 V of overdrive at ss_cold. Mid-supply switches are 1 um or longer, or boosted.
     - wakeup_ota1 and startup_ota2 (bench wakeup) and function_corners (bench modulator), all at ss_cold; the modulator run there still stops short after 20 restarts and is listed as pending
   * - 6
     - The CPU budget counted only the modulator bench and CI came to 155 to 200 core-minutes.
     - serious
     - Every bench is budgeted, mismatch runs are held at tt and points a clock are measured before a run length is fixed.
     - the CPU-time table in the README, which also records that the whole macro runs slower than budgeted
   * - 7
     - The power-down budget left out the running clock, which reaches 5.0 to 5.7 uA at ff_hot.
     - serious
     - A clock gate stops every flop but the two PD synchronisers, and EN gates CLK at the clock generator's input.
     - powerdown_current at every corner, with the clock running (bench powerdown); ff_hot fails at 331 uA once the macro has run, listed as pending
   * - 8
     - Swamping booster memory with a large booster capacitor needs 300 to 500 pF.
     - minor
     - A is returned to a fixed level before every boost.
     - sampler_sfdr (bench sampler)

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 26 36

   * - No.
     - Case
     - State
     - Covered by
   * - 1
     - Plate A reaches 2 VDDA - Vwb (2.44 V at ff_hot). An NMOS that pulls A down in track would have that voltage from drain to a grounded bulk, and the stress figure did not count junctions.
     - Already handled in the circuit: the NMOS on A has its bulk on the stack's middle node Y, in an isolated p-well. The stress script now counts drain-bulk and source-bulk voltages.
     - sampler_stress at ff_hot (bench sampler), the stress script's junction tests
   * - 2
     - A host that stops CLK as it raises PD never reaches power-down, because PD passed only through clocked synchroniser flops.
     - Fixed: PD sets the synchroniser and clears the counter asynchronously, and a low EN stops the clock generator without a clock edge.
     - own row powerdown_clock_stopped (bench powerdown_stopped): 0.084 uA at tt and 0.0067 uA at ss_cold; 331 uA at ff_hot from the sampler fault that also fails powerdown_current, listed as pending
   * - 3
     - When G is reset from Vin = 0 at ss_cold, the grounded-gate cascode sees 1.46 V until X reaches the PMOS threshold.
     - Already handled: A is raised when phi1e falls, 1.7 ns before X is released, so C_gate lifts G first. The cascode's drain-source peak is 0.94 V at tt and 0.92 V at ss_cold.
     - sampler_stress at ss_cold (bench sampler)

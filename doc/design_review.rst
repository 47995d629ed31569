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
     - wakeup_ota1, startup_ota2 and function_corners (bench modulator), all at ss_cold
   * - 6
     - The CPU budget counted only the modulator bench and CI came to 155 to 200 core-minutes.
     - serious
     - Every bench is budgeted, mismatch runs are held at tt and points a clock are measured before a run length is fixed.
     - the CPU-time table in the README, which also records that the whole macro runs slower than budgeted
   * - 7
     - The power-down budget left out the running clock, which reaches 5.0 to 5.7 uA at ff_hot.
     - serious
     - A clock gate stops every flop but the two PD synchronisers, and EN gates CLK at the clock generator's input.
     - powerdown_current at every corner, with the clock running (bench powerdown): 0.406, 0.282 and 2.482 uA at tt, ss_cold and ff_hot in the CI run on 0637c73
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
     - own row powerdown_clock_stopped (bench powerdown_stopped): 0.092, 0.007 and 2.062 uA at tt, ss_cold and ff_hot in the CI run on 0637c73
   * - 3
     - When G is reset from Vin = 0 at ss_cold, the grounded-gate cascode sees 1.46 V until X reaches the PMOS threshold.
     - Already handled: A is raised when phi1e falls, 1.7 ns before X is released, so C_gate lifts G first. The cascode's drain-source peak is 0.94 V at tt and 0.92 V at ss_cold.
     - sampler_stress at ss_cold (bench sampler)

Findings of the review of the first circuit
-------------------------------------------

The first circuit was read as netlists and waveforms, and its short benches were run again at one corner each. Findings 3 and 5 of the plan review turned out not to hold in that circuit and come back here as findings 10 and 20.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - The stage-2 DAC kept about 77 % of the previous bit, because Cd2's top plates were shorted only during the share pulse while their bottom plates floated. An ideal model of that loop gives about 28 dB, yet the ones density at +0.25 FS still fell inside the function rows, and the DAC bench hid it by holding Cd2's bottom plate on a source.
     - fatal
     - Cd2's top plates are shorted for the whole of phase 1 while the stage-2 switches hold their bottom plates. The DAC bench feeds Cd2 through the real stage-2 switches and OTA2's input.
     - Fixed. stage2_memory (own row, bench dac) 0.089, 0.085 and 0.091 % at tt, ss_cold and ff_hot in the CI run on 0637c73, and the planted fault that shorts Cd2 only while its bottom plates float fails it (1.97 % at tt, 39.7 % at ss_cold); loop_error (own row, bench modulator). Runs in the notes "Stage-2 feedback DAC" and "Crossings of the ranges"
   * - 10
     - Shorting the Cs1 top plates while the bottom plates float moves no charge, so M1's drain still started 24 of 130 tracks 0.54 V above its well.
     - serious
     - The share pulse sits in phase 1, after phi1e holds the bottom plates and before phi1 turns M1 on.
     - Fixed in the clock generator: SHARE rises 0.28 to 0.47 ns after PHI1E and ends 1.6 to 2.5 ns before PHI1 at every corner (note "Clock phase order against the timing table"). sampler_sfdr met (126.77, 118.15 and 114.60 dB in the CI run on 0637c73); sampler_stress still open and listed
   * - 11
     - The reset of the plate switches' own bootstrap (HG) was a ratio fight that it lost at ff_hot, so C_well remembered the last sample, gate to well reached 2.24 V and 331 uA flowed in power-down.
     - fatal
     - A PMOS on phi1 turns the latch's PMOS off before the pull-down acts, and the pull-down follows a locally delayed phi1b.
     - Partly fixed: a kick on HC turns MGP off before the pull-down, the pull-down follows the local phi1b, and powerdown_current is 2.48 uA at ff_hot (CI run on 0637c73). sampler_stress is still open and listed (1.171, 1.196 and 1.114); HM under the HG keeper is no longer the worst device, and the latch's MGP is
   * - 12
     - Plate A returned on the early phase, so M1 opened 0.15 ns before the bottom plate and booster charge kicked INP by 14 to 20 mV. This set the SFDR of 79.2, 80.2 and 75.9 dB.
     - serious
     - A returns on phi1's fall, and W returns after G and before phi2.
     - Fixed: A and the HB pull-down wait 0.5 ns after phi1 falls (note "Order of the sampler's switches at the end of track"). sampler_sfdr 126.77, 118.15 and 114.60 dB and 119.08 dB at worst over the 8 mismatch samples (CI run on 0637c73), read as the bottom node's charge; the voltage across Cs1, read before, gave about 76 dB because of the top-plate step after the bottom plate opens
   * - 13
     - The node table left no margin against the terminal bound: gate to well was VDDA by design, C_gate was charged through a ratio that moves with supply, and a booster inverter undershot VSSA by 82 mV.
     - serious
     - C_gate's voltage is set by a level, and no non-boosted node of the booster leaves the rails.
     - Open and listed: after three attempts the booster's logic nodes still leave the rails by 45 to 90 mV and C_gate is still charged through a capacitor ratio. In hold W sits at VDDA, so a 0 V input puts exactly VDD across M1's source and well, and every off device of the booster's plain logic sees exactly VDD, so the figure cannot fall below 1.0. sampler_stress at every corner
   * - 14
     - OTA1's folding sinks and gain-boost output device left saturation at the corners, and the gain was 55.3 dB at ff_hot.
     - serious
     - Longer sinks, a larger gain-boost pair and a higher folding-node level.
     - Fixed. ota1_gain_corners and ota1_saturation (own rows, bench ota1_loop): 78.6, 78.0 and 78.6 dB with at least 63 mV of margin in the CI run on 0637c73, and 75.3 dB or more at the crossings (note "OTA1 headroom, gain and noise")
   * - 15
     - The OTA loop benches integrated the leakage and gate-current noise of the virtual grounds on Ci1, which the clocked circuit never sees (99 uV at ff_hot).
     - serious
     - The .noise pass holds each virtual ground with a large noiseless capacitor.
     - Fixed. ota1_noise (own row, bench ota1_loop) 5.12, 4.42 and 5.63 uV with the virtual grounds held (CI run on 0637c73); the bench says why
   * - 16
     - The noise budget had under 1 dB of margin and left out OTA1's wideband noise sampled at the end of phase 2.
     - serious
     - More flicker area in the gain-boost pair and the sinks, and the sampled term in the budget.
     - OTA1 is now within 7 uV at every corner and crossing (6.91 uV at worst). sndr through the model, not built yet and listed
   * - 17
     - With gear a time step longer than the latch's regeneration time held the comparator balanced for 70 ns with +99 mV at its input.
     - serious
     - Every strobe is resolved and every bit is checked against OTA2's output.
     - wrong_decisions (own row, bench modulator), with the unresolved strobes and slowest regeneration printed beside it; a breakpoint every 0.5 ns around each strobe. Without them 3 of 40 bits were lost at ss_cold, with them none in 200 clocks at any corner (note "Simulation time of the whole macro")
   * - 18
     - The whole-macro stalls are NaN Newton iterates in the MOS models, helped by floating nodes, and the restart states came from interpolated output, which wrote +212 V on a source node.
     - serious
     - Every node has a DC path in every state, and restarts and bits come from simulated points.
     - function_corners at ss_cold (bench modulator): 0.625 with 3 restarts in the CI run on 0637c73. The power-down decks ramp every source from 0 V with PD high, so they need no operating point of the powered macro, and every power-down row has its figure at every corner in that run (note "Operating point of the whole macro at ss_cold"). The wake-up rows are now read from the modulator bench, whose segments restart from simulated points (note "Common-mode start-up of the OTAs"). The stack nodes of the clock generator and the comparator latch have a path to a rail; nodes left outside the rails in other cells are listed in the note "Stack nodes with a path to a rail"
   * - 19
     - CI took 99 minutes, and 60 % of the whole-macro device load was the idle standard cells of the sequencer.
     - serious
     - In the modulator bench the sequencer runs in Icarus, its outputs entering through kit buffer cells, and its supply current comes from a short transistor deck.
     - the modulator bench, 36.5 to 39.3 minutes of CPU a corner over 260 clocks in the CI run on 0637c73 (README, CPU time)
   * - 20
     - The stage-2 input switches had their PMOS wells on OTA1's outputs, so their drain junctions were forward-biased by up to 0.3 V in phase 2.
     - minor
     - Their wells go to VDDA.
     - Fixed. The stage-2 input switches' wells are on VDDA (note "Wells of the stage-2 input switches"); wakeup rows and function_corners at ss_cold

Findings of the review of the changed plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - With phi1e 5 ns ahead of phi1, plate switches set on phi1e would pull B to Vin while W is still at VDDA, charging C_well to VDDA - Vin.
     - fatal
     - phi1e drives the bottom-plate switches only, and every sampler and booster switch follows phi1 or delays built from it.
     - Fixed: the sampler takes only PHI1 from the clock generator and builds its other delays inside the booster. sampler_sfdr met in the CI run on 0637c73; sampler_stress still open and listed
   * - 22
     - A pull-down of HG on phi2 never fires once the phases are parked, so HG floats high with PD raised in phase 1.
     - serious
     - The pull-down follows a locally delayed phi1b, which is high in hold and in power-down. Both power-down benches have a case with PD rising in phase 1.
     - Fixed: the HG pull-down follows the local phi1b. Both power-down benches run PD at the CLK fall and 50 ns into phase 1: 2.48 uA (powerdown) and 2.06 uA (powerdown_stopped) at ff_hot in the CI run on 0637c73
   * - 23
     - A restarted segment with a fresh Icarus starts the co-simulated sequencer at X.
     - serious
     - The bench restores the flops with the analog state and checks the outputs after every restart.
     - the modulator bench, which stops unless every restarted segment logs the saved flops and output levels with no unknown bit and the core sees each sequencer output at its saved level 1 ns in; function_corners
   * - 24
     - Clearing Cd2 only during a 3 ns pulse leaves 5 to 12 % of the last bit at ss_cold.
     - serious
     - Cd2's top plates are shorted for the whole of phase 1.
     - Fixed, as finding 9: Cd2's top plates are shorted for the whole of phase 1
   * - 25
     - The CI estimate ignored scheduling: configurations ran one after the other and the long runs started late.
     - serious
     - Every configuration starts at once and the whole-macro rows come first.
     - the Makefile's signoff target, which starts every long run at once, and the order of the locked rows. Open and listed: the CI run on 0637c73 took 80.3 minutes on 8 cores for 565 minutes of CPU

Findings of the review of the closed corners
--------------------------------------------

The circuit with its corners closed was read as netlists and waveforms, and the modulator at tt and ss_cold and the sampler at tt were run again and gave the CI figures exactly. Both bitstreams settle into a limit cycle that the ideal loop also produces.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - CI cost 565 CPU-minutes (80.3 minutes on 8 cores), and the drawn core, the model and the flow all add runs. The wake-up bench repeated the wake-up of every modulator run, the power-down benches ran the sequencer on transistors, and a sampler run took 23 CPU-minutes.
     - serious
     - The wake-up rows are read from the modulator run. The power-down benches run the sequencer in Icarus with its current from a transistor deck of its own. The sampler benches drive the clock generator's logic nodes from a short run of the whole generator. The sampler and power-down runs yield the cores to the modulator runs.
     - the README's CPU table, from the CI run on e08e842
   * - 27
     - The stress reader passed over a device model it did not know without saying so, and read no well junction, though the n-wells on H and QP stand 1.67 to 1.75 VDD above the substrate.
     - serious
     - An unknown device fails the reading. The peak bias of every n-well over the substrate and every isolated p-well under its deep n-well is printed beside stress_ratio and judged in the note "Terminal stress in the sampler and booster".
     - the stress reader's tests (stress-8 to stress-14); the sampler bench's junction figures in the CI run on e08e842
   * - 28
     - No circuit with rail-to-rail logic can bring the stress figure to 1.0, and this topology gives 1.17 to 1.20: HC is kicked below HB, C_gate is set by a ratio, HM sits a threshold low at ss_cold, and five logic nodes are kicked 60 to 79 mV past a rail.
     - serious
     - After the whole specification is built: a switched clamp on HC, C_gate set by a level, and keepers or slower edges on the kicked nodes, for an estimated 1.02 to 1.04. The row then stands as out of reach with its best figure.
     - sampler_stress, open and listed with three recorded attempts

Findings of the review of the changed verification plan
-------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Finding and failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The budget summed to 389 core-minutes, not 340, and runs that share the cores equally end about 14 % after a perfect packing.
     - serious
     - About 340 core-minutes and 48 minutes now, about 415 and 60 with the drawn core and the model. The modulator runs keep their cores.
     - the README's CPU table, from the CI run on e08e842
   * - 31
     - In Icarus READY rises on the RTL's count by construction, so a ready_clocks read from the co-simulated run cannot fail, and the sequencer's transistor deck once raised READY eight clocks late at reltol=1e-3 and was retried until it agreed.
     - serious
     - ready_clocks comes from the sequencer's transistor deck, whose tolerances were shown to raise READY on the same clock at every corner, and must equal the co-simulated count. A disagreement fails the run.
     - wakeup_ready at every corner (bench modulator); the trials are in the note "Simulation time of the whole macro"
   * - 32
     - A power-down deck of the sequencer's leakage alone misses its clock current with the clock running, about 1.7 uA at ff_hot for a clock gate that does not gate.
     - serious
     - The sequencer's transistor deck runs in the same state over the same window, with CLK running or held, and the bench-only kit cells between Icarus and the core are counted once.
     - powerdown_current and powerdown_clock_stopped at every corner
   * - 33
     - A short clock-generator run inside the sampler bench cannot share the sampler run's mismatch draws, and without the bench's phase loads it times the phases wrongly.
     - minor
     - The short run is the bench's own circuit with the whole generator, and in the mismatch runs the generator's logic carries no mismatch of its own, which the bench prints.
     - sampler_sfdr and sampler_sfdr_mismatch

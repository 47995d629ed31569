Simulation time of the whole macro
==================================

The modulator bench runs the analog core (modulator_core) on transistors and the sequencer as its Yosys netlist in Icarus, through ngspice's d_cosim and a bench-only wrapper (rtl/cosim_wrapper.tcl). The sequencer's outputs reach the core through kit buffer and inverter cells on transistors, so no ideal source drives an analog block. The sequencer's own supply current comes from a short deck of its transistor netlist, which starts in power-down like the macro and in which D replays the recorded bits. Its current is averaged over the last 8 of its 66 clocks and added to the core's, and the same deck gives the clock on which READY rises on transistors. The bench-only kit cells between Icarus and the core have a supply of their own (vddd_bridge), which is not counted, since the transistor deck already counts the sequencer's output cells. The power-down benches run the sequencer the same way (note "Power-down with the clock stopped").

The core has 453 MOS devices and 226 cap_cmim units, and the eight kit cells between it and Icarus add 28 MOS. With the sequencer's 46 standard cells moved into Icarus, a run of 240 clocks takes about half an hour of one core.

Runs
----

Each run is `signoff sim signoff/tisma.toml modulator --corner CORNER -j 1 --out build/mod_CORNER` on the schematic, on 2026-12-25, one thread, with at most two ngspice processes on the machine's 8 cores.

.. list-table::
   :header-rows: 1

   * - Corner
     - Wall time
     - CPU time
     - Points a clock
     - Stalls (restarts)
     - Repeated segments
   * - tt
     - 30.0 min
     - 29.9 min
     - 396
     - 4
     - 2
   * - ss_cold
     - 30.3 min
     - 30.2 min
     - 399
     - 2
     - 0
   * - ff_hot
     - 26.8 min
     - 26.7 min
     - 376
     - 1
     - 0

CPU time is that of the bench's process tree (tclsh, ngspice and Icarus inside it), read from /proc every 5 s. The figures of all three runs were then taken again from each run's saved record with `tclsh benches/modulator.tcl -analyse` in the run folder, after the reading point of the integrators was moved (note "Integrator steps against the loop equations"). That reran only the sequencer's current deck, under a minute at ss_cold and ff_hot. At tt that deck stalled at reltol=1e-4 and raised READY eight clocks late at reltol=1e-3, so its figure comes from the third try (reltol=7e-4, 2.9 minutes in all), where READY rose in the same clock as in the macro. Fresh runs of the bench as committed (`--out build/final_tt` and `build/final_ss_cold`, 2026-12-25) stalled at the same instants and printed the same figures, in 32.2 minutes of CPU at tt and 31.1 at ss_cold, the sequencer's deck included.

Restarts
--------

SG13G2's MOS models stop now and then with a time step too small, which we read as NaN Newton iterates that no smaller step cures. The bench runs the 240 clocks in segments of 8 clocks, each ending three quarters into a clock while CLK is low. After a stall it takes every node from the last simulated point (never an interpolated one) three quarters into a clock at least one clock before the stall, and starts a new ngspice process from it with every node as an initial condition. A stall within half a clock of a segment's start repeats the segment with the next reltol of the list 1e-3, 7e-4, 1.4e-3 and 5e-4.

The co-simulated sequencer starts each segment from its saved flops. The wrapper forces each flop's delayed_D to the saved bit and clocks its delayed_CLK once while CLK is low, and logs its flops and outputs 30 ps later. The bench stops unless the flops and output levels match the saved ones with no unknown bit, and unless each sequencer output has reached its saved level in the core 1 ns into the segment. d_cosim outputs start at 0, so an output saved high is sent inverted and turned back by an inverter cell, and no net of the core moves at the restart.

The bench allows 20 restarts, five times the most that a run took (4 at tt), and prints the count with the limit. The runs above were made with a limit of 60 and needed 4, 2 and 1. Before the stack nodes of the clock generator had a path to a rail (note "Stack nodes with a path to a rail"), a run at ss_cold stalled at 1.185 us and again at 2.16 us before we stopped it. With them the ss_cold run stalled twice in 240 clocks.

Strobes
-------

With gear, a time step longer than the comparator's regeneration can hold the latch balanced for tens of nanoseconds. Every segment after the first therefore gets a breakpoint every 0.5 ns from 1 ns before to 4 ns after the strobe, placed from the strobes of the first segment (29.1 ns after CLK rises at tt, 41.1 ns at ss_cold). The first segment ends before READY. The bench times each strobe after READY from STROBE crossing half the supply to the first point at which the latch nodes xp and xn stand apart by half the supply, and counts the strobes that have not parted within 10 ns.

We measured the effect on the first 40 clocks after READY at tt and ss_cold. The runs without breakpoints were `tclsh benches/modulator.tcl 40 -no-breakpoints` with the signoff environment of each corner (80 clocks, 10.3 minutes of one core at tt and 12.4 at ss_cold, 2026-12-25). The runs with them are the full runs above, analysed over the same number of clocks with `tclsh benches/modulator.tcl 40 -analyse`. The bitstreams differ from the first clock after READY, because OTA2 leaves reset near zero and the first decisions go either way, so the comparison is by count.

.. list-table::
   :header-rows: 1

   * - 40 clocks after READY
     - tt, breakpoints
     - tt, none
     - ss_cold, breakpoints
     - ss_cold, none
   * - wrong_decisions (bits against OTA2's sign beyond 2 mV)
     - 0 of 40
     - 7 of 39
     - 0 of 40
     - 3 of 40
   * - strobes not resolved within 10 ns
     - 0
     - 5
     - 0
     - 1
   * - slowest regeneration of the resolved strobes
     - 0.31 ns
     - 0.78 ns
     - 0.68 ns
     - 2.06 ns
   * - slowest STROBE to D where the bit changes
     - 0.57 ns
     - 1.53 ns
     - 1.01 ns
     - 7.30 ns
   * - ones density
     - 0.625
     - 0.650
     - 0.625
     - 0.600
   * - stalls
     - 4 in 240 clocks
     - none in 80
     - 2 in 240 clocks
     - 7 in 80

Without the breakpoints the integration held the latch balanced at 5 strobes in 40 at tt and at one at ss_cold, and lost 7 and 3 decisions. With them no decision was lost in the 200 clocks after READY at any of the three corners, and the slowest regeneration was 0.39, 0.95 and 0.22 ns at tt, ss_cold and ff_hot.

Wake-up readings
----------------

The run starts in power-down, so the wake-up rows are read from it. The errors of OTA1 and OTA2 at READY are read from the bench's own record, as measure::wakeup_error defines them (the eight clocks before READY, neighbouring samples averaged, the settled value extrapolated from the last three averages). The clock count of READY comes from the sequencer's transistor deck.

The outputs are read at the CLK edge that raises READY, not where the bench's READY crosses half the supply. The co-simulated flops switch RST and READY within picoseconds of the edge, and RST's edge kicks both outputs of each OTA down by 3 to 5 mV in the 0.3 ns before READY crosses. At the crossing the reading holds that kick and depends on the step sizes. We compared the bench's tolerance list with a run at reltol=1e-4 alone (`tclsh benches/modulator.tcl 1 -tolerance=reltol=1e-4` with the signoff environment of tt, 61 clocks, 17.3 minutes of one core, 1055 points a clock against 420 over the same clocks), on the schematic of commit a7e2a1a, 2026-12-26. The run with the list is the bench at tt on the same circuit (`signoff sim signoff/tisma.toml modulator --corner tt --samples 0 -j 1` on a7e2a1a). Both records were read with measure::wakeup_error as committed in 014a1bc.

.. list-table::
   :header-rows: 1

   * - Reading at tt
     - Tolerance list
     - reltol=1e-4
     - Difference
   * - OTA1 error at the edge (mV)
     - 0.009
     - 0.005
     - 0.004
   * - OTA2 error at the edge (mV)
     - 0.012
     - 0.002
     - 0.010
   * - OTA1 error at READY's crossing (mV)
     - 4.474
     - 4.774
     - 0.300
   * - OTA2 error at READY's crossing (mV)
     - 2.879
     - 3.948
     - 1.069

At the edge the two agree within 0.01 mV, against 0.1 mV allowed, and over the eight clocks before READY the outputs moved by under 0.06 mV with the list and 0.015 mV at 1e-4. At the crossing the two differ by up to 1.07 mV. The wake-up deck on transistors had read 0.40 mV at tt at the crossing of its own READY, about 0.8 ns after the edge. We have not traced what part of that was the release.

READY on transistors
--------------------

In Icarus READY rises on the RTL's count by construction, so ready_clocks (clock edges from the first after PD falls to the one that raises READY) is read from the sequencer's transistor deck, which runs from PD high to eight clocks past READY. The bench fails with a plain message when that count differs from the co-simulated one. D is held low until READY, so the deck up to READY is the same in every run at a corner. We ran it alone at several tolerances (`benches/macro.tcl`'s sequencer_deck with the bench's sources, 2026-12-26, 1 to 3 minutes of one core each).

.. list-table::
   :header-rows: 1

   * - reltol
     - tt
     - ss_cold
     - ff_hot
   * - 1e-3
     - stall at 1.86 us
     - 60
     - 56
   * - 3e-4
     - not run
     - 56
     - not run
   * - 2e-4
     - 56
     - stall at 4.69 us
     - 56
   * - 1e-4
     - 56
     - 56
     - 56
   * - 8e-5
     - not run
     - stall at 4.10 us
     - not run
   * - 7e-5
     - 56
     - 56
     - 56
   * - 5e-5
     - 56
     - stall at 5.66 us
     - 56
   * - 2e-5
     - 56
     - stall at 5.66 us
     - 56

Every stall at ss_cold was at a rising edge of CLK (clocks 21, 24 and 29), and tighter tolerances stalled where 1e-4 ran through, so a smaller step does not cure them. At ss_cold reltol=1e-4 with trtol=3 or 5 also gave 56. The bench runs the deck with reltol=1e-4 and, after a stall, with 7e-5 and then 5e-5. Each of them gave 56 wherever it ran through, and 1e-4 and 7e-5 ran through at all three corners. A stall of all three fails the run, because READY is then not confirmed on transistors. Nothing looser is tried, because 1e-3 raised READY four clocks late at ss_cold.

Maximum time step
-----------------

The segments run with a maximum step of 10 ns. The sampler bench saved 7 % of its points with 20 ns, so we ran the bench's first 16 clocks after READY at tt with 20 ns (`tclsh benches/modulator.tcl 16` with the step changed in a copy of the script, 76 clocks, on the schematic of commit a7e2a1a, 2026-12-26) and compared it with the same clocks of the full run at 10 ns, analysed with `tclsh benches/modulator.tcl 16 -analyse`.

.. list-table::
   :header-rows: 1

   * - First 76 clocks at tt
     - 10 ns
     - 20 ns
   * - Points a clock
     - 429
     - 446
   * - Stalls and repeated segments
     - 1 and 0
     - 4 and 2
   * - OTA1 and OTA2 error at READY (mV)
     - 0.009 and 0.012
     - 0.027 and 0.015
   * - ones_density over 16 clocks
     - 0.625
     - 0.688
   * - loop_error_pct over 16 clocks
     - 0.431
     - 0.401
   * - core_power_mw over 16 clocks
     - 0.8219
     - 0.8218

The 20 ns run took more points a clock, not fewer, and stalled four times, in 13.9 minutes of one core for 76 clocks. The CPU of the same clocks at 10 ns was not measured on its own. In the macro the step is set by the clock edges and the breakpoints around each strobe, not by the maximum step. The first bits differ, because OTA2 leaves reset near zero and the first decisions go either way, and one bit in 16 moves the density by 0.0625. The bench keeps 10 ns.

Tolerance of the sampler benches
--------------------------------

The sampler bench may run at reltol=3e-4 only if its held samples stay within 30 uV of a run at 1e-4 at every corner. We ran it at 3e-4 (an `option reltol=3e-4` line before `tran`) with `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0 -j 1` on the schematic of commit c9db59c, 2026-12-26, and compared it with the CI run on ac76fe3 at 1e-4, whose circuit and bench are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest held-sample difference
     - sfdr_db, 1e-4 / 3e-4
     - stress_ratio, 1e-4 / 3e-4
     - Points a clock, 1e-4 / 3e-4
   * - tt
     - 21.7 uV
     - 127.59 / 124.06
     - 1.1489 / 1.1012
     - 1116 / 792
   * - ff_hot
     - 17.8 uV
     - 114.64 / 114.55
     - 1.2525 / 1.2324
     - 1116 / 807
   * - ss_cold
     - none
     - 122.32 / none
     - 1.2863 / none
     - 1116 / none

At ss_cold the run at 3e-4 stopped at 16.03 us with a time step too small. At tt and ff_hot the held samples agree, but the stress figure reads 0.02 to 0.05 lower, because its worst is a kick of under a nanosecond on a node with almost no capacitance (MGN1's drain under the HG keeper), which the coarser steps cut short. A tolerance that lowers the stress figure would pass a circuit that the bound fails, and a run took 16 minutes against 18 under the same load, so the sampler bench stays at 1e-4.

The comparison bench (sampler_compare) runs at tt only and prints no stress figure. At 3e-4 both of its samplers' held samples were within 29.0 uV of the CI run at 1e-4 on the circuit of c9db59c, with sfdr_db 116.83 against 117.26, gate_only_sfdr_db 102.80 against 102.96, and 799 points a clock against 1126 (23.4 minutes of one core under a full load, against 27). On the circuit with the third stress attempt and the larger HC kick capacitor the same run stopped at 1.19 us with a time step too small (`signoff sim signoff/tisma.toml sampler_compare --corner tt --samples 0 -j 1`, 2026-12-26), so the comparison bench stays at 1e-4 too.

Clock generator in the sampler benches
--------------------------------------

The clock generator held 182 of the sampler bench's 347 MOS devices, although its own nodes force only about 25 of the 1160 points a clock. The sampler and sampler_compare benches therefore keep only its output chains in the long run and drive their inputs. Both are command benches (benches/sampler.tcl and benches/sampler_compare.tcl, with the shared procedures in benches/sampler_clock.tcl). Each runs its deck, benches/sampler.sp or benches/sampler_compare.sp, twice:

- The short run is the deck itself, with the whole generator and every phase load of the bench, for six clocks. It records the six logic nodes that feed the output chains (a1n, l1n, a2n, l2n, shn, stn) and the first inverter of each chain (op1e_h, op1_h, op2e_h, op2_h, osh_h, ost_h).
- The long run is the same deck with the generator replaced by its output chains (subcircuit clockgen_phases), each logic node driven by a kit sg13g2_inv_1 from a periodic PULSE source. The chains are taken from build/cells/clockgen.spice by benches/clockgen_phases.tcl at every `make`, with their sizes and wire loads and with the three feedback inverters that load PHI1, PHI2 and PHI1E. That is 46 MOS in the chains, 6 as load and 12 in the kit cells, in place of 182.

The sampler bench runs at `nice -n 19` from its command in signoff/tisma.toml, so that the whole-macro runs keep their cores when every bench starts at once. sampler_compare keeps the normal priority (section "CI time").

Timing
~~~~~~

Each edge is read in clock 4 of the short run, from 50 ns after CLK rises, where no phase edge falls. The bench stops unless every edge of the logic nodes and first stages has moved by less than 30 ps from clock to clock over clocks 2 to 4. At ss_cold the start-up moved stn's fall by 73 ps from clock 0 to clock 1, while the slow edges behind the generator's RC delays scatter by up to 16 ps from clock to clock in the whole run. A logic node that the short run finds low when its first clock window opens (a1n, l1n and stn, because the generator powers up with phase 1 asserted) gets a source that starts high.

The sources are placed by a calibration deck that holds only the sources, the kit inverters and the output chains under the bench's wire loads on the phases, 4.5 clocks a pass, about 3 s. The first passes scale each input's edge until the logic node's 20 to 80 % transition is within 10 % of the short run's. The input edges then stay, and further passes move each source until each first stage crosses half the supply within 1 % of its own transition of the short run's instant. The long run checks every first-stage edge from clock 8 on against the short run (30 ps at most) and prints the largest difference (stage_edge_error_ps) with that of the logic nodes (logic_edge_offset_ps).

We align the first stage and not the logic node. In a trial at tt with each logic node crossing at the short run's instant (the bench before commit ae95479, longest step 1 ns, 2026-12-26, not committed), the kit inverter's edge rose through its upper half up to 5 ps sooner than the generator's NAND, phi1e fell 1.6 ps early, and the held samples moved by up to 11.9 uV, almost all of it a sine in quadrature with the input. From the first stage on, the circuit is the generator's own. The logic nodes then cross up to 6.5 ps (tt) and 21 ps (ss_cold, on stn's slow fall) from their own instants.

The longest time step is 20 ns in place of 1 ns in both runs. It moves sfdr_db by several dB, as any change of the time grid does at these levels (section "Equivalence"), and keeps the held samples closer to the whole generator's at 1 ns than the driven generator at 1 ns does.

Mismatch
~~~~~~~~

Mismatch draws follow the device order of the netlist, so the short run cannot share the long run's draws. In a mismatch sample the generator's logic therefore carries no mismatch of its own, and its timing is shared by both halves of the sampler; the output chains keep their own draws. Each run prints a note saying so.

Equivalence
~~~~~~~~~~~

The reference runs are the deck benches of commit a7e2a1a (whole generator, longest step 1 ns). The new runs are the command benches of commit 01ed839. Every run is `signoff sim signoff/tisma.toml BENCH --corner CORNER --samples 0 -j 1` on the schematic, 2026-12-26, under /usr/bin/time -v, with five to eight other ngspice runs on the machine's 8 cores. CPU time is user plus system time of the whole process tree, so it includes the short run, the calibration and the stress script. To separate the longest step from the generator we also ran the reference deck at tt and ss_cold with a 20 ns step (control).

.. list-table:: sampler
   :header-rows: 1

   * - Figure
     - tt, reference
     - tt, new
     - ss_cold, reference
     - ss_cold, new
     - ff_hot, reference
     - ff_hot, new
   * - largest held-sample difference to the reference
     -
     - 4.6 uV
     -
     - 16.9 uV
     -
     - 3.8 uV
   * - of which a common shift of the sampling instant
     -
     - 0.60 ps
     -
     - 0.06 ps
     -
     - 0.53 ps
   * - rest after that shift, rms / largest
     -
     - 0.86 / 3.9 uV
     -
     - 3.0 / 17.0 uV
     -
     - 0.25 / 1.3 uV
   * - sfdr_db
     - 126.77
     - 130.90
     - 118.15
     - 121.52
     - 114.60
     - 114.50
   * - cs1_voltage_sfdr_db
     - 76.59
     - 76.55
     - 76.47
     - 76.42
     - 78.01
     - 78.02
   * - stress_ratio
     - 1.1711 (MGPP)
     - 1.1712 (MGPN)
     - 1.1962 (MGPN)
     - 1.1962 (MGPN)
     - 1.1142 (MGPN)
     - 1.1143 (MGPN)
   * - cs1_pf
     - 3.97108
     - 3.97114
     - 4.36436
     - 4.36433
     - 3.57762
     - 3.57761
   * - bp_to_g_return_ns
     - 2.963
     - 2.9665
     - 4.2765
     - 4.2825
     - 2.2585
     - 2.262
   * - hg_low_to_g_ns
     - 0.42
     - 0.427
     - 0.6
     - 0.6
     - 0.25
     - 0.25
   * - w_after_g_ns
     - 0.82
     - 0.82
     - 1.05
     - 1.05
     - 0.65
     - 0.65
   * - w_to_phi2_ns
     - 0.719
     - 0.717
     - 0.594
     - 0.588
     - 0.714
     - 0.7155
   * - inp_error_before_sample_mv
     - 0.3072
     - 0.3076
     - 0.3358
     - 0.3361
     - 0.2792
     - 0.2796
   * - inp_kick_after_sample_mv
     - 13.31
     - 13.30
     - 8.24
     - 8.24
     - 20.22
     - 20.09
   * - w_lead_g_ns
     - -0.3
     - -0.3
     - -0.784
     - -0.79
     - -0.15
     - -0.14
   * - g_fall_ns
     - 1.87
     - 1.87
     - 2.47
     - 2.47
     - 1.79
     - 1.79
   * - memory_pct
     - 0.0210
     - 0.0213
     - 0.1262
     - 0.1286
     - 0.0033
     - 0.0037
   * - cgate_v
     - 0.93967
     - 0.93949
     - 0.92307
     - 0.92379
     - 1.00388
     - 1.00366
   * - points_per_clock (long run; short run)
     - 1171
     - 1055; 1031
     - 1171
     - 1068; 1087
     - 1160
     - 1040; 1015
   * - CPU
     - 23.4 min
     - 14.4 min
     - 23.5 min
     - 15.1 min
     - 23.0 min
     - 13.9 min

The stress figure and its worst device hold at every corner (MGPP and MGPN are the two halves' copies at the same 1.405 V). The control runs give the numerical noise of the other figures. The 20 ns step alone, with the whole generator, moved the held samples by up to 3.9 uV at tt and 13.9 uV at ss_cold (0.85 and 2.6 uV rms), sfdr_db from 126.77 to 134.11 and from 118.15 to 125.25, memory_pct at tt from 0.0210 to 0.0228, and cgate_v at ss_cold by 0.27 mV, with the stress figure unchanged. Against the controls, the driven generator moves the held samples at tt by 3.7 uV at most, of which a 0.54 ps earlier sampling instant is 3.0 uV, and leaves 0.31 uV rms, and at ss_cold by 16.6 uV, in single samples as between the two controls. sfdr_db above about 115 dB is therefore within the integration error of the held samples: its spurs are 0.2 to 1 uV. The sampling instant moves by 0.5 to 0.6 ps at tt and ff_hot, which shifts the sine's phase and no spur. The timing figures moved by up to 6 ps at ss_cold, where the first stages land within 12 ps of the short run and the generator's own slow edges scatter by 16 ps.

We also ran the driven generator with the longest step left at 1 ns (`signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0 -j 1` on commit 1247bc5, 2026-12-26, schematic, four runs at once). Against the reference the held samples moved by 6.4, 25.7 and 3.3 uV at tt, ss_cold and ff_hot, sfdr_db read 125.69, 110.87 and 114.69 dB, and stress_ratio 1.1712, 1.1962 and 1.1143 with the same worst devices, at 1137 to 1147 points a clock and 15.2 to 15.4 minutes of CPU. The 20 ns step keeps the held samples closer to the reference than the 1 ns step does, and both stay within the 30 uV that the project takes as equal held samples (section "Tolerance of the sampler benches"), so the benches keep 20 ns. sfdr_db moves by up to 7 dB either way in these runs, so above about 110 dB it shows the integration error of a few single samples, not the sampler.

.. list-table:: sampler_compare, tt
   :header-rows: 1

   * - Figure
     - reference
     - new
   * - largest held-sample difference, gate and well / gate only
     -
     - 5.2 / 5.8 uV
   * - of which a common shift of the sampling instant
     -
     - 0.75 / 0.84 ps
   * - sfdr_db
     - 117.42
     - 117.44
   * - gate_only_sfdr_db
     - 103.25
     - 103.32
   * - advantage_db
     - 14.17
     - 14.12
   * - points_per_clock (long run; short run)
     - 1180
     - 1059; 1071
   * - CPU
     - 34.2 min
     - 23.9 min

We aimed at 13 minutes of CPU for a sampler run and 20 for sampler_compare, and both are missed: 13.9 to 15.1 and 23.9 minutes. The long run alone takes about 12.5 minutes at tt, and the short run and the calibration about 1.3 minutes more. The 20 ns step gained 4 % of CPU in the controls (22.4 against 23.4 minutes at tt). The new sampler bench also ran with two mismatch samples at tt (`--samples 2`, the smallest count signoff sim takes, commit 240a3ff): sfdr_db 132.32 and 126.71 against 119.08 for the worst of the eight samples in the CI run on 0637c73, and stress_ratio 1.1724 and 1.1721 (MGPN), against 1.170 to 1.175 in the CI samples. No reference deck ran these samples, so they are not compared sample by sample.

CI time
-------

The Makefile's signoff target starts every configuration in signoff/ at once, and the locked rows put the three modulator runs first. `signoff run` starts its runs in the order of the rows, so sampler_compare, the longest run after the whole-macro ones, comes after the eleven sampler runs. With one run a core (the CI run on ac76fe3) it started 46 minutes in, ran alone for its last ten minutes and ended the run at 74.0 minutes.

We estimated the wall time by replaying the run list in row order with each run's CPU minutes as we then knew them (modulator 33, wakeup 29, powerdown 7.6, sampler 22, sampler_compare 33, the block benches under 5), the cores shared equally between the running runs, and each run's time drawn 8 % either side over 40 draws, plus 2 minutes for the netlists and tests. With 8 runs at a time it gave 82 to 89 minutes, with 9 runs 72 to 80, and with 21 or more, where every long run starts at once, 68 to 72. The Makefile therefore passes `-j 24`. Each long run then takes two to three times its CPU time, so the time-outs of the sampler, comparison and wake-up benches are 90 minutes and those of the power-down benches 60.

The CI run on 0637c73 (clean clone, empty HOME, 2026-12-26) took 80.3 minutes, over the bound of 75. The runs' CPU, sampled from /proc, was higher than the estimate assumed: 36.5 to 39.3 minutes a modulator run, 33.0 to 35.1 a wake-up run, 35.2 for sampler_compare, 22.6 to 23.7 a sampler run and 9.8 to 10.2 a power-down run, 565 minutes in all. That alone needs about 71 minutes on 8 cores with a perfect packing. The last runs to end were the modulator runs (75 to 78 minutes), which shared the cores with every other long run for their first hour. Bringing CI under 75 minutes needs less CPU, not another order of the runs. Tisma has one configuration today; the drawn sampler core's will start with it.

The wake-up bench has since been retired and its rows are read from the modulator runs (section "Wake-up readings"), which takes its 33 to 35 minutes of CPU a corner out of CI. The modulator bench of commit 04942b7 took 40.0, 41.8 and 39.4 minutes of CPU at tt, ss_cold and ff_hot, the sequencer's deck included, with 456, 461 and 449 points a clock and 2, 0 and 1 restarts (`signoff sim signoff/tisma.toml modulator --corner CORNER --samples 0 -j 1`, 2026-12-26, schematic, the three at once beside other runs, CPU of the command's whole process tree from GNU time).

The CI run on e08e842 (clean clone, empty HOME, 2026-12-26) took 48.5 minutes for 368.6 minutes of CPU, against the bounds of 50 minutes and 340 minutes of CPU. The Makefile starts all 44 runs at once, and the sampler and power-down benches take the lowest priority from their commands in signoff/tisma.toml, so the three modulator runs kept a core each. sampler_compare keeps the normal priority: at the lowest it would have had a seventeenth of the spare cores and ended last. The modulator runs took 38.9, 39.8 and 42.7 minutes of CPU and ended at 41.8 to 45.8 minutes; the sampler runs took 15.6 to 16.7 minutes of CPU each and ended at 46.8 to 47.9 minutes, and the planted fault's three runs ended the run at 48.5. CPU was the own time of every process of each run, sampled from /proc every second.

The CPU bound is missed by 29 minutes. Each sampler run took about 1.5 minutes more in CI than on a machine with spare cores (13.9 to 15.1 minutes), with the same points a clock, because 17 runs at the lowest priority shared four or five cores, and the modulator runs took 1.5 to 3.4 minutes more than in the CI run on 0637c73. Even with the sampler runs at their quiet-machine figure the total would be about 345 minutes. A further cut that keeps what the benches read is fewer devices in the sampler benches' long run, for example the STROBE chain, which nothing there reads; it was not tried.

A second CI run, on c1685f3 an hour later, whose commits after e08e842 change only text, gave every figure to the last digit but took 52.5 minutes for 398.5 minutes of CPU: the modulator runs took 43.6 to 46.3 minutes, the sampler runs 16.5 to 17.8 and sampler_compare 25.7. The machine's speed alone moved the total by 8 %, so neither bound holds with margin, and both runs are over the CPU bound.

The CI run on d8429d6 (clean clone, empty HOME, 2026-12-26 to 27), whose commits after e08e842 change only text, gave the same figures, restarts and points a clock to the digits the README prints, but took 88.5 minutes for 677.6 minutes of CPU from the start of `.ci/run` to its verdict, on an 8-core machine that needed 1.6 to 1.9 times the CPU for each run of the modulator, sampler, sampler_compare, power-down and ota1_step benches: 79.7 to 84.4 minutes a modulator run, 26.5 to 28.0 a sampler run and 48.7 for sampler_compare. The modulator runs ended at 82.9 to 87.5 minutes and the sampler runs at 83.8 to 85.5, so the order of the runs held; the bounds are missed by the machine's speed on top of the CPU already over the bound.

# Tisma

Tisma is a second-order, 1-bit, fully differential switched-capacitor delta-sigma modulator macro for IHP SG13G2. It samples at 5.12 MHz for a 20 kHz band (OSR 128) and runs from 1.08 to 1.32 V over -40 to 85 C, with a power-down pin and a counted wake-up. Its input sampler is a PMOS switch whose gate and n-well are both bootstrapped, to keep its on-resistance flat over the input and to keep every pair of device terminals within VDD. The schematic does not yet hold that terminal bound at every corner (row sampler_stress under Results).

```
 INP,INN -> sampler -> Cs1 -> OTA1 (Ci1) -> Cs2 -> OTA2 (Ci2) -> comparator -> SR latch -> D --+--> sequencer -> BS, READY
            (gate and    ^ DAC1              ^ DAC2                                            |
             well boost) +---- VREF/VSSA ----+------------ feedback-DAC switches <-------------+
 CLK -> clock generator (phi1, phi1e, phi2, phi2e, share, strobe) -> every switch
 PD  -> sequencer -> bias enable, clock enable, integrator reset, READY
```

Both integrators sample in phase 1 and integrate in phase 2, and the comparator decides in phase 1, so the DAC acts in the following phase 2. Stage 1 has Cs1 = 12 and Ci1 = 72 cap_cmim units per side (a1 = b1 = 1/6), stage 2 has Cs2 = 3, Cd2 = 1 and Ci2 = 6 units, which places both noise-transfer zeros at DC.

## Results

Every figure below is from the schematic (leaf cells as xschem netlists with estimated wire loads, the sequencer as synthesised kit cells). The modulator and power-down benches run the sequencer in Icarus and add its current from a transistor deck of the sequencer alone, which in the modulator bench also counts the clocks to READY. The sampler benches drive the clock generator's logic nodes from a short run of the whole generator in the same bench run and keep its own output stages (note "Simulation time of the whole macro"). No figure comes from an extracted layout or from the model yet. Every figure is from the CI run of `.ci/run` on a clean clone of e08e842 with an empty HOME on 2026-12-26, which took 48.5 minutes on 8 cores for 368.6 minutes of CPU and ended SIGNOFF OPEN. Two later runs, whose commits after e08e842 change only text, gave the same figures: on c1685f3 in 52.5 minutes for 398.5 minutes of CPU, and on d8429d6, the last CI run, on a slower machine in 88.5 minutes for 677.6 minutes of CPU (see CPU time).

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| function_typical, function_corners (ones density at +0.25 FS) | 0.61 to 0.64 | 0.625 | 0.625 | 0.620 | schematic |
| power | at most 1.0 mW | 0.825 mW | 0.658 mW (no row) | 1.016 mW (no row) | schematic |
| loop_error (own row) | at most 2 % | 0.336 % | 0.425 % | 0.314 % | schematic |
| wrong_decisions (own row) | 0 | 0 | 0 | 0 | schematic |
| powerdown_current | at most 5 uA | 0.410 uA | 0.284 uA | 2.487 uA | schematic |
| powerdown_clock_stopped (own row) | at most 5 uA | 0.093 uA | 0.007 uA | 2.062 uA | schematic |
| wakeup_ready (modulator bench) | at most 64 clocks | 56 | 56 | 56 | schematic |
| wakeup_ota1 (modulator bench) | at most 10 mV | 0.009 mV | 0.053 mV | 0.033 mV | schematic |
| startup_ota2 (modulator bench) | at most 10 mV | 0.012 mV | 0.040 mV | 0.019 mV | schematic |
| ota1_settling | at most 0.05 % | 2.6e-4 % | 6.5e-4 % | 5.5e-5 % | schematic |
| ota1_settling_mismatch (8 samples) | at most 0.05 % | 3.8e-4 % worst | | | schematic |
| ota1_gain, ota1_gain_corners (own row) | at least 60 dB at ss_cold, 66 dB everywhere | 78.6 dB | 78.0 dB | 78.6 dB | schematic |
| ota1_saturation (own row) | at least 50 mV | 104 mV | 67 mV | 63 mV | schematic |
| ota1_noise (own row) | at most 7 uV | 5.12 uV | 4.42 uV | 5.63 uV | schematic |
| ota1_unity (own row) | at least 30 MHz at ff_hot | 45.7 MHz (no row) | 54.2 MHz (no row) | 41.5 MHz | schematic |
| ota1_step_ratio (own row) | 0.99 to 1.01 | 0.999 | 0.999 | 0.999 | schematic |
| ota1_stability, ota1_cm_stability | 60 deg, 45 deg | 78.5, 97.1 deg | 73.6, 97.2 deg | 80.6, 97.9 deg | schematic |
| ota2_stability, ota2_cm_stability | 60 deg, 45 deg | 64.4, 69.3 deg | 65.2, 66.9 deg | 63.0, 71.8 deg | schematic |
| stage2_memory (own row) | at most 0.5 % | 0.089 % | 0.085 % | 0.091 % | schematic |
| stage2_step (own row) | 0.99 to 1.01 | 0.9969 | 0.9971 | 0.9968 | schematic |
| comparator_decision (own row) | at most 10 ns | 0.54 ns | 1.28 ns | 0.35 ns | schematic |
| sampler_sfdr | at least 76 dB | 130.90 dB | 121.52 dB | 114.50 dB | schematic |
| sampler_sfdr_mismatch (8 samples) | at least 76 dB | 126.71 dB worst | | | schematic |
| sampler_stress | at most 1.0 | 1.171, missed | 1.196, missed | 1.114, missed | schematic |
| sampler_advantage (stretch) | at least 6 dB | 14.12 dB | | | schematic |
| sndr, model_agreement, model_sfdr | | not built | | | model |

The stage2_sign and comparator_sign rows gave 0 at every corner, and the planted fault that shorts Cd2 only while its bottom plates float was caught by stage2_memory. The modulator runs restarted 2, 0 and 1 times at tt, ss_cold and ff_hot (bound 20). The mismatch samples of sampler_stress gave 1.170 to 1.175.

The wake-up rows come from the modulator runs, which start in power-down. READY's clock count is read from the sequencer's transistor deck and must equal the co-simulated sequencer's, or the run fails. The OTA outputs are read at the CLK edge that releases the reset. Where the bench's READY crosses half the supply, the release kick has already begun, and the same outputs read 4.47, 6.84 and 3.45 mV from their reset values for OTA1 (printed beside the rows, note "Common-mode start-up of the OTAs"). The retired wake-up deck read them at that crossing of its own READY, 0.40, 0.23 and 1.02 mV.

The sampler_sfdr figures above about 110 dB move by several dB with any change of the integration's time grid, because their spurs are 0.2 to 1 uV against single held samples that move by up to 26 uV. The driven clock generator and the 20 ns longest step moved the held samples by at most 4.6, 16.9 and 3.8 uV against the bench with the whole generator (note "Simulation time of the whole macro"), and the stress figure by at most 0.0001.

The sampler bench reads each held sample as the charge of the floating bottom node of Cs1, which is what phase 2 transfers (note "Order of the sampler's switches at the end of track"). The voltage across Cs1 at the same instant, which the bench read before, gives about 76 to 78 dB, because M1's turn-off lifts the top plate after the bottom plate has opened and the bottom node's parasitic takes a share of that step from Cs1 that the modulator never sees.

sampler_advantage is a stretch row. In the comparison bench the two samplers read 117.44 dB (gate and well bootstrapped) and 103.32 dB (gate only). That bench reads before G returns, so the top-plate step does not reach it. The 14.12 dB is still not taken to show that the well bootstrap earns its place in the macro: the review of the first circuit found the two samplers equal at this switch size once the sequencing was right (84.97 and 84.80 dB), and the well bootstrap is kept for the terminal bound.

sampler_stress is missed at every corner. In hold W sits at VDDA, so a 0 V input puts exactly VDD across M1's source and well, and every off device of the booster's plain logic sees exactly VDD, so the figure cannot fall below 1.0 in this topology. Three attempts are recorded in the note "Terminal stress in the sampler and booster". The worst device is now the HG latch's MGP, whose kick capacitor was enlarged so that HG sets at ss MOS, 1.08 V, -40 C with bcs capacitors. The stress reader also prints each well's junction: the n-wells of the booster PMOS on H and QP reach 2.01, 1.89 and 2.14 V above the substrate at tt, ss_cold and ff_hot (1.62 to 1.75 VDD), and the isolated p-wells stand at most 1.39 V under their deep n-well, far under the kit's 12 V junction rating (note "Terminal stress in the sampler and booster", section "Well junctions"). Rows that are not met, and every part not built yet, are listed in signoff/pending with their best figure and reason.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | differential input, common mode 0.40 V, full scale 1.6 Vppd |
| VREF | in | DAC reference, 0.80 V |
| VWB | in | well bias reference, VDDA - 0.2 V |
| IBIAS | in | bias current, 10 uA into the pin |
| CLK | in | 5.12 MHz clock, phase 1 follows CLK high |
| PD | in | power-down, high is off; it needs no clock edge to take effect. Hold PD high while the supplies ramp; the sequencer has no power-on reset. |
| READY | out | high once the wake-up count has finished and BS is valid |
| BS | out | bitstream, changes after the rising CLK edge |
| VDDA, VSSA | supply | analog 1.2 V |
| VDDD, VSSD | supply | digital 1.2 V |

Wake-up after PD falls: PD is synchronised in clocks 0 to 1, the bias turns on at 2, the clocks run from 4 with both integrators held in reset, and reset is released with READY at 56, once both OTAs' common-mode loops have settled (note "Common-mode start-up of the OTAs").

## Commands

```
make run      # the whole modulator at tt: prints ones density and power, writes the bitstream
make check    # the tcltest suites, then signoff run on every configuration in signoff/
```

`make` alone builds every netlist from source: the xschem leaf cells into build/cells/ and the sequencer, synthesised by Yosys to sg13g2_stdcell, into build/rtl/sequencer.spice. `bash .ci/run` installs what is missing and runs `make check` from a clean build.

## Tools

- ngspice 45 with the kit's OSDI models, xschem, Yosys with read_slang, Tcl 8.6 with tcllib.
- The IHP SG13G2 PDK under $PDK_ROOT (default /opt/pdk).
- `signoff`, the project's sign-off command. It runs every bench at every corner and judges each figure against the specification's limits, which are copied unchanged into signoff/. Its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Tree

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics |
| spice/ | hand-written levels above the leaves (sampler, modulator) and the loop capacitor arrays, typed out by spice/capacitors.tcl |
| rtl/ | the wake-up sequencer, its synthesis script and the Verilog-to-SPICE writer |
| benches/ | ngspice decks and the command benches that write their own decks (modulator, power-down, sampler), with their shared Tcl |
| tcl/ | measurement scripts: SFDR, terminal stress, settling, ones density |
| tests/ | tcltest suites |
| doc/ | the design review table and a note on each design failure |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## CPU time

Read from the last CI run, on d8429d6 (clean clone, empty HOME, 2026-12-26 to 27, 8 cores, one thread a run, method=gear), whose circuits and benches are those of e08e842, the run that made every other figure; it gave the same figures, restarts and points a clock to the digits printed here. CPU minutes are the own user and system time of every process of a run (ngspice, Icarus inside it, and the bench's Tcl), sampled from /proc every second until it ended; wall minutes run from the start of CI to the end of each run (the runs start 0.1 minutes in). Every deck runs at reltol=1e-4 except the modulator bench, which runs at reltol=1e-3 with its sequencer in Icarus and restarts from simulated points where ngspice stalls (note "Simulation time of the whole macro" in doc/).

| Bench | Runs in CI | Points a clock | CPU minutes a run | CPU minutes in all | Wall minutes | Priority |
|---|---|---|---|---|---|---|
| modulator, with the wake-up rows | 3 | 449 to 461 | 79.7 to 84.4 | 244.5 | 82.9 to 87.5 | normal |
| sampler | 3 + 8 mismatch at tt | 1040 to 1068 | 26.5 to 28.0 | 297.6 | 83.8 to 85.5 | lowest |
| sampler_compare | 1 | 1059 | 48.7 | 48.7 | 51.4 | normal |
| powerdown | 3 | | 11.4 to 12.0 | 34.9 | 50.2 to 51.9 | lowest |
| powerdown_stopped | 3 | | 6.7 to 7.4 | 21.1 | 33.8 to 36.6 | lowest |
| ota1_step | 3 + 8 mismatch at tt | | 1.9 to 2.1 | 22.0 | 4.0 to 4.5 | normal |
| dac, and its planted fault | 3 + 3 | | 1.2; 0.9 | 6.4 | 2.8 to 3.0; 88.5 | normal |
| ota1_loop, ota2_loop, comparator | 9 | | under 0.1 | 0.6 | 0.2 to 0.4 | normal |
| netlists, tests and signoff itself | | | | 1.9 | | |

This CI run took 88.5 minutes from the start of `.ci/run` to its verdict for 677.6 minutes of CPU, over both bounds (50 minutes and 340 minutes of CPU) and inside CI's 120 minutes. Each run of the modulator, sampler, sampler_compare, power-down and ota1_step benches took 1.6 to 1.9 times the CPU it took in the CI run on c1685f3 (modulator 43.6 to 46.3, sampler 16.5 to 17.8, sampler_compare 25.7, ota1_step 1.1 to 1.2) for the same points a clock and the same restarts, so this machine is that much slower per point; the runs on e08e842 and c1685f3 took 48.5 minutes for 368.6 minutes of CPU and 52.5 minutes for 398.5. The Makefile starts all 44 runs at once. The sampler and power-down runs take the lowest priority from their commands, so the three modulator runs keep a core each, and the sampler runs, which share the remaining cores, end between them (83.8 to 85.5 minutes against 82.9 to 87.5). The wake-up bench is retired (102 minutes of CPU in the CI run on 0637c73), and the power-down benches run the sequencer in Icarus (31.5 minutes of CPU in the run on c1685f3, against 96 before). CI time stays on the pending list. The clockgen bench carries no row, so `signoff run` does not run it; it is run with `signoff sim` while designing.

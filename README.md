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

Every figure below is from the schematic (leaf cells as xschem netlists with estimated wire loads, the sequencer as synthesised kit cells, run in Icarus in the modulator bench and on transistors elsewhere). No figure comes from an extracted layout or from the model yet. Every figure is from the CI run of `.ci/run` on a clean clone of 0637c73 with an empty HOME on 2026-12-26, which took 80.3 minutes on 8 cores, over the bound of 75 (see CPU time), and ended SIGNOFF OPEN.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| function_typical, function_corners (ones density at +0.25 FS) | 0.61 to 0.64 | 0.625 | 0.625 | 0.625 | schematic |
| power | at most 1.0 mW | 0.825 mW | 0.658 mW (no row) | 1.017 mW (no row) | schematic |
| loop_error (own row) | at most 2 % | 0.333 % | 0.420 % | 0.309 % | schematic |
| wrong_decisions (own row) | 0 | 0 | 0 | 0 | schematic |
| powerdown_current | at most 5 uA | 0.406 uA | 0.282 uA | 2.482 uA | schematic |
| powerdown_clock_stopped (own row) | at most 5 uA | 0.092 uA | 0.007 uA | 2.062 uA | schematic |
| wakeup_ready | at most 64 clocks | 56 | 56 | 56 | schematic |
| wakeup_ota1 | at most 10 mV | 0.400 mV | 0.233 mV | 1.023 mV | schematic |
| startup_ota2 | at most 10 mV | 0.407 mV | 0.262 mV | 1.005 mV | schematic |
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
| sampler_sfdr | at least 76 dB | 126.77 dB | 118.15 dB | 114.60 dB | schematic |
| sampler_sfdr_mismatch (8 samples) | at least 76 dB | 119.08 dB worst | | | schematic |
| sampler_stress | at most 1.0 | 1.171, missed | 1.196, missed | 1.114, missed | schematic |
| sampler_advantage (stretch) | at least 6 dB | 14.17 dB | | | schematic |
| sndr, model_agreement, model_sfdr | | not built | | | model |

The stage2_sign and comparator_sign rows gave 0 at every corner, and the planted fault that shorts Cd2 only while its bottom plates float was caught by stage2_memory. The modulator runs restarted 1, 3 and 1 times at tt, ss_cold and ff_hot (bound 20). The mismatch samples of sampler_stress gave 1.170 to 1.175.

The sampler bench reads each held sample as the charge of the floating bottom node of Cs1, which is what phase 2 transfers (note "Order of the sampler's switches at the end of track"). The voltage across Cs1 at the same instant, which the bench read before, gives about 76 to 78 dB, because M1's turn-off lifts the top plate after the bottom plate has opened and the bottom node's parasitic takes a share of that step from Cs1 that the modulator never sees.

sampler_advantage is a stretch row. In the comparison bench the two samplers read 117.42 dB (gate and well bootstrapped) and 103.25 dB (gate only). That bench reads before G returns, so the top-plate step does not reach it. The 14.17 dB is still not taken to show that the well bootstrap earns its place in the macro: the review of the first circuit found the two samplers equal at this switch size once the sequencing was right (84.97 and 84.80 dB), and the well bootstrap is kept for the terminal bound.

sampler_stress is missed at every corner. In hold W sits at VDDA, so a 0 V input puts exactly VDD across M1's source and well, and every off device of the booster's plain logic sees exactly VDD, so the figure cannot fall below 1.0 in this topology. Three attempts are recorded in the note "Terminal stress in the sampler and booster". The worst device is now the HG latch's MGP, whose kick capacitor was enlarged so that HG sets at ss MOS, 1.08 V, -40 C with bcs capacitors. Rows that are not met, and every part not built yet, are listed in signoff/pending with their best figure and reason.

## Pins

| Pin | Direction | Function |
|---|---|---|
| INP, INN | in | differential input, common mode 0.40 V, full scale 1.6 Vppd |
| VREF | in | DAC reference, 0.80 V |
| VWB | in | well bias reference, VDDA - 0.2 V |
| IBIAS | in | bias current, 10 uA into the pin |
| CLK | in | 5.12 MHz clock, phase 1 follows CLK high |
| PD | in | power-down, high is off; it needs no clock edge to take effect |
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
| benches/ | ngspice decks, the modulator command bench and their Tcl post scripts |
| tcl/ | measurement scripts: SFDR, terminal stress, settling, ones density |
| tests/ | tcltest suites |
| doc/ | the design review table and a note on each design failure |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## CPU time

Read from the CI run on 0637c73 (2026-12-26, 8 cores, one thread a run, method=gear). CPU minutes are each run's ngspice processes as sampled from /proc every 5 s during that run, points a clock are the bench's own print, and wall minutes are the time a run's folder was written over. Every deck runs at reltol=1e-4 except the modulator bench, which runs at reltol=1e-3 with its sequencer in Icarus and restarts from simulated points where ngspice stalls (note "Simulation time of the whole macro" in doc/).

| Bench | Clocks | Points a clock | CPU minutes a run | Wall minutes a run | Runs in CI |
|---|---|---|---|---|---|
| modulator | 260 | 449 to 459 | 36.5 to 39.3 | 75 to 78 | 3 |
| wakeup | 56.5 | | 33.0 to 35.1 | 72 to 74 | 3 |
| powerdown, powerdown_stopped | 28 and 20.5, two cases each | | 9.8 to 10.2 and 5.5 to 6.0 | | 6 |
| sampler | 136 | 1160 to 1178 | 22.6 to 23.7 | 59 to 62 | 3 + 8 mismatch at tt |
| sampler_compare | 136 | 1180 | 35.2 | 74 | 1 |
| ota1_step, loops, dac, comparator | | | about 1 or less | | 3 each, 8 mismatch for ota1_step |

CI took 80.3 minutes from clone to verdict, over the bound of 75 and far from the aim of 30. The Makefile now starts every long run at once (`signoff run -j 24`), so that sampler_compare no longer waits behind the sampler runs, and the runs share the cores. The runs took 565 minutes of CPU in all, so even a perfect packing on 8 cores needs about 71 minutes. Against the CI run on ac76fe3 (74.0 minutes, one run a core, so its wall minutes were close to CPU minutes) every bench that holds the sampler got slower: a sampler run took 23 minutes of CPU against 18 to 19, a modulator run 37 to 39 against 31 to 34 and a wake-up run 33 to 35 against 27 to 30. The third stress attempt added 17 MOS devices and about 5 % more points a clock to each sampler, and OTA1's input pair changed shape; how much of the growth each change costs was not measured. CI time is on the pending list. The clockgen bench carries no row, so `signoff run` does not run it; it is run with `signoff sim` while designing.

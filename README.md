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

Every figure below is from the schematic (leaf cells as xschem netlists with estimated wire loads, the sequencer as synthesised kit cells, run in Icarus in the modulator bench and on transistors elsewhere). No figure comes from an extracted layout or from the model yet. Every figure is from the CI run of `.ci/run` on a clean clone of b6e7b4c with an empty HOME on 2026-12-25, which took 62.9 minutes on 8 cores and ended SIGNOFF FAIL, because the wake-up and power-down rows gave no figure at some corners (below). Those rows are now on the pending list; CI has not been run again since.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| function_typical, function_corners (ones density at +0.25 FS) | 0.61 to 0.64 | 0.625 | 0.620 | 0.625 | schematic |
| power | at most 1.0 mW | 0.820 mW | 0.654 mW (no row) | 1.004 mW (no row) | schematic |
| loop_error (own row) | at most 2 % | 0.311 % | 0.405 % | 0.275 % | schematic |
| wrong_decisions (own row) | 0 | 0 | 0 | 0 | schematic |
| powerdown_current | at most 5 uA | 0.406 uA | no operating point | 2.460 uA | schematic |
| powerdown_clock_stopped (own row) | at most 5 uA | 0.092 uA | no operating point | 2.039 uA | schematic |
| wakeup_ready | at most 64 clocks | stopped at 5.30 us | no operating point | 36 | schematic |
| wakeup_ota1 | at most 10 mV | stopped | no operating point | 1.336 mV | schematic |
| startup_ota2 | at most 10 mV | stopped | no operating point | 1.258 mV | schematic |
| ota1_settling | at most 0.05 % | 1.9e-4 % | 5.2e-4 % | 8.3e-4 % | schematic |
| ota1_settling_mismatch (8 samples) | at most 0.05 % | 2.9e-4 % worst | | | schematic |
| ota1_gain, ota1_gain_corners (own row) | at least 60 dB at ss_cold, 66 dB everywhere | 76.1 dB | 75.1 dB | 76.4 dB | schematic |
| ota1_saturation (own row) | at least 50 mV | 104 mV | 67 mV | 63 mV | schematic |
| ota1_noise (own row) | at most 7 uV | 6.04 uV | 5.34 uV | 6.52 uV | schematic |
| ota1_unity (own row) | at least 30 MHz at ff_hot | | | 31.1 MHz | schematic |
| ota1_step_ratio (own row) | 0.99 to 1.01 | 1.002 | 1.000 | 1.003 | schematic |
| ota1_stability, ota1_cm_stability | 60 deg, 45 deg | 82.2, 95.7 deg | 77.9, 95.1 deg | 82.8, 96.9 deg | schematic |
| ota2_stability, ota2_cm_stability | 60 deg, 45 deg | 64.4, 70.5 deg | 65.2, 68.6 deg | 63.0, 72.5 deg | schematic |
| stage2_memory (own row) | at most 0.5 % | 0.099 % | 0.087 % | 0.112 % | schematic |
| stage2_step (own row) | 0.99 to 1.01 | 0.9970 | 0.9971 | 0.9969 | schematic |
| comparator_decision (own row) | at most 10 ns | 0.54 ns | 1.28 ns | 0.35 ns | schematic |
| sampler_sfdr | at least 76 dB | 75.88 dB | 76.07 dB | 77.18 dB | schematic |
| sampler_sfdr_mismatch (8 samples) | at least 76 dB | 75.45 dB worst, 5 of 8 below | | | schematic |
| sampler_stress | at most 1.0 | 1.153 | 1.286 | 1.253 | schematic |
| sampler_advantage (stretch) | at least 6 dB | 14.3 dB | | | schematic |
| sndr, model_agreement, model_sfdr | | not built | | | model |

The stage2_sign and comparator_sign rows gave 0 at every corner, and the planted fault that shorts Cd2 only while its bottom plates float was caught by stage2_memory. The modulator runs restarted 0, 7 and 5 times at tt, ss_cold and ff_hot (bound 20).

sampler_advantage is a stretch row. In the comparison bench the two samplers read 117.3 dB (gate and well bootstrapped) and 103.0 dB (gate only), 26 to 40 dB above the sampler bench's 75.9 to 77.2 dB for the same sampler in this CI run. The sampler bench read the voltage across Cs1 after M1's turn-off had lifted the top plate, and the bottom node's parasitic takes a share of that step from Cs1 that the modulator never sees. The bench now reads the bottom node's charge and gives 127.59, 122.32 and 114.64 dB at tt, ss_cold and ff_hot (note "Order of the sampler's switches at the end of track"). The comparison bench reads before G returns, so its figures stand, but the 14.3 dB is still not taken to show that the well bootstrap earns its place in the macro. The review of the first circuit found the two samplers equal at this switch size once the sequencing was right (84.97 and 84.80 dB), and the well bootstrap is kept for the terminal bound.

The wake-up deck stopped with a time step too small on VREF at 5.30 us at tt, and at ss_cold neither it nor the power-down decks found an operating point. The sampler bench met the same operating point at ss_cold with the reworked clock generator and now ramps its supplies from 0 V; the whole-macro decks do not ramp yet, and the wake-up deck has no restart from simulated points. Rows that are not met, and every part not built yet, are listed in signoff/pending with their best figure and reason.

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

Read from the CI run on b6e7b4c (2026-12-25, 8 cores, one thread a run, method=gear): the time a run's folder was written over, and points a clock from the bench's own print. Every deck runs at reltol=1e-4 except the modulator bench, which runs at reltol=1e-3 with its sequencer in Icarus and restarts from simulated points where ngspice stalls (note "Simulation time of the whole macro" in doc/).

| Bench | Clocks | Points a clock | Minutes a run | Runs in CI |
|---|---|---|---|---|
| modulator | 240 | 428 to 440 | 31 to 32 | 3 |
| wakeup | 42 | | 20 (ff_hot; the other two stopped early) | 3 |
| powerdown, powerdown_stopped | 20, two cases each | | 5 to 8 | 6 |
| sampler | 136 | 1115 to 1129 | 18 to 20 | 3 + 8 mismatch at tt |
| sampler_compare | 136 | 1126 | 29 | 1 |
| ota1_step, loops, dac, comparator | | | under 1 | 3 each, 8 mismatch for ota1_step |

CI took 62.9 minutes from clone to verdict, against the bound of 75 and the aim of 30. The three modulator runs start first and end about 37 minutes in; the sampler's mismatch samples and sampler_compare, which start later, set the end. The clockgen bench carries no row, so `signoff run` does not run it; it is run with `signoff sim` while designing.

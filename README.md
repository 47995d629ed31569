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

Every figure below is from the schematic (leaf cells as xschem netlists with estimated wire loads, the sequencer as synthesised kit cells, run in Icarus in the modulator bench and on transistors elsewhere). No figure comes from an extracted layout or from the model yet.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| function_typical, function_corners (ones density at +0.25 FS) | 0.61 to 0.64 | 0.625 | 0.630 | 0.625 | schematic |
| power | at most 1.0 mW | 0.818 mW | 0.664 mW (no row) | 1.163 mW (no row) | schematic |
| loop_error (own row) | at most 2 % | 0.572 % | 0.620 % | 0.481 % | schematic |
| wrong_decisions (own row) | 0 | 0 | 0 | 0 | schematic |
| powerdown_current | at most 5 uA | 0.35 uA | 0.24 uA | 330.8 uA | schematic |
| powerdown_clock_stopped (own row) | at most 5 uA | 0.084 uA | 0.0067 uA | 330.6 uA | schematic |
| wakeup_ready | at most 64 clocks | 36 | 36 | 36 | schematic |
| wakeup_ota1 | at most 10 mV | 0.67 mV | 0.17 mV | 1.44 mV | schematic |
| startup_ota2 | at most 10 mV | 0.66 mV | 0.24 mV | 1.47 mV | schematic |
| ota1_settling | at most 0.05 % | 1.2e-4 % | 1.5e-4 % | 1.5e-4 % | schematic |
| ota1_settling_mismatch (8 samples) | at most 0.05 % | 2.5e-4 % worst | | | schematic |
| ota1_gain | at least 60 dB | | 65.4 dB | | schematic |
| ota1_stability, ota1_cm_stability | 60 deg, 45 deg | 75.9, 87.0 deg | 72.7, 88.3 deg | 74.1, 85.3 deg | schematic |
| ota2_stability, ota2_cm_stability | 60 deg, 45 deg | 65.8, 54.4 deg | 66.2, 52.2 deg | 64.7, 56.6 deg | schematic |
| sampler_sfdr | at least 76 dB | 79.2 dB | 80.2 dB | 75.9 dB | schematic |
| sampler_sfdr_mismatch (8 samples) | at least 76 dB | 78.8 dB worst | | | schematic |
| sampler_stress | at most 1.0 | 1.07 | 1.18 | 1.69 | schematic |
| sampler_advantage (stretch) | at least 6 dB | 5.9 dB | | | schematic |
| sndr, model_agreement, model_sfdr | | not built | | | model |

The four modulator rows are from `signoff sim signoff/tisma.toml modulator --corner CORNER -j 1` at each corner on 2026-12-25, with the sequencer co-simulated in Icarus, taken again from each run's record with `tclsh benches/modulator.tcl -analyse` (notes "Simulation time of the whole macro" and "Integrator steps against the loop equations" in doc/). The runs restarted 4, 2 and 1 times at tt, ss_cold and ff_hot. Every other figure is from the CI run of `.ci/run` on a clean clone of 6ae28db with an empty HOME on 2026-12-25, which ended SIGNOFF OPEN after 99 minutes.

Rows that are not met, and every part not built yet, are listed in signoff/pending with their best figure and reason.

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

Wake-up after PD falls: PD is synchronised in clocks 0 to 1, the bias turns on at 2, the clocks run from 4 with both integrators held in reset, and reset is released with READY at 36.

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

Measured on one thread of this machine with method=gear. Every deck runs at reltol=1e-4 except the modulator bench, which runs at reltol=1e-3 with its sequencer in Icarus and restarts from simulated points where ngspice stalls (note "Simulation time of the whole macro" in doc/). Points a clock were read from ngspice's data rows.

| Bench | Clocks | Points a clock | CPU a run | Runs in CI |
|---|---|---|---|---|
| modulator | 240 | 376 to 399 | 27 to 30 min | 3 |
| wakeup | 42 | 927 | 19 min | 3 |
| powerdown | 20 | 246 | 1.6 min | 3 |
| powerdown_stopped | 20 | 276 | 2.5 min | 3 |
| sampler | 136 | 981 | 17 min | 3 + 8 mismatch at tt |
| sampler_compare | 136 | about 1000 | 23 min | 1 |
| ota1_step | 8 | 960 | 45 s | 3 + 8 mismatch at tt |
| ota1_loop, ota2_loop | .ac and .noise | | 3 s | 3 each |

The CI run on 6ae28db used 460 CPU minutes and took 99 minutes on 8 cores against the aim of 30 minutes, with the modulator runs (then 70 to 80 minutes each, the sequencer on transistors) starting about 20 minutes in. The locked rows now put the modulator runs first and the Makefile starts every configuration at once; CI has not been run again since. The clockgen bench carries no row, so `signoff run` does not run it; it is run with `signoff sim` while designing.

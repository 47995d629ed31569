Order of the sampler's switches at the end of track
===================================================

At the end of track the bottom plate of Cs1 opens first (phi1e), then M1, and only after both the booster may touch INP. The plate switches of A, B and HB are NMOS devices whose gate HG is bootstrapped from the pair H and HB, and they follow phi1 or delays built from it in the booster (P1D and P2D, each about 0.5 ns of RC and inverters).

Failure
-------

The circuit of commit cbeeeb7 returned plate A through M4 and pulled HB to ground, both at the fall of phi1, while HG still held the A, B and HB switches closed for another 0.5 to 1 ns. The booster's charge went into INP through the A switch, and HB was pulled down with INP attached to it through MHB, while M1 was still on and the bottom plate already open. INP was kicked by up to 23 mV after each sample and the kick depended on the input. The sampler bench gave 75.59 dB at tt and 68.74 dB at ff_hot against the 76 dB of sampler_sfdr (`signoff sim signoff/tisma.toml sampler --corner tt --samples 0` and `--corner ff_hot`, schematic, 2026-12-25).

Turning HG off first is not a matter of a stronger pull-down. While H is still boosted to Vin + VDDA, pulling HG to ground puts Vin + VDDA across MGP and across any device whose gate is at a ground-referenced phase, and a pull-down that fights MGP is the ratio fight that failed at ff_hot before.

Fix
---

HG is now switched inside its own domain, between H and HB:

- MGP and MGZ form an inverter from HC to HG, MGQ and MGL one from HG to HC, so no device of the latch sees more than H - HB.
- A capacitor from the local phi1b (PB) to HC (7 um square, about 73 fF) moves HC across the latch at each phi1 edge. As phi1 falls, HC rises towards H, MGP turns off and MGZ takes HG to HB, which opens the A, B and HB switches within 0.2 to 0.7 ns. As phi1 rises, HC falls and MGP sets HG to H. MGQ and MGL are weak so the kick wins, and MGQ is still strong enough to take HC down with H once HB is pulled down.
- The pull-down MGN1 and MGN2 on PB is now only a keeper that holds HG at ground in hold and in power-down.
- A returns (M4G) and HB is pulled down (HR) 0.5 ns after phi1 falls, on SB and on the inverse of P1D. MHR is slow, so HB falls over about 2 ns and HC follows H down.
- W and B return on P2D, about 1 ns after phi1 falls.

In 12-clock decks at ff_hot (ngspice on the schematic, 2026-12-25) INP moved by less than 3 mV between the fall of phi1 and the return of A, and by about 7 mV when M1 turned off. The sampler bench's figures are in "Terminal stress in the sampler and booster".

Reading the held sample
-----------------------

The sample is taken when phi1e opens the bottom plate of Cs1. From then on the bottom node (Cs1's plus plate, the drains of the stage-1 bottom-plate switches and their wire) floats, and its charge is the sample. Phase 2 moves exactly that charge into the integrator, because the end state of phase 2 is fixed by the virtual ground and the DAC level. Whatever the top plate does between the two phases is therefore harmless unless charge leaves the bottom node.

Failure
~~~~~~~

The sampler bench read the voltage across Cs1 0.2 ns before phi2 and took it as the held sample. After the bottom plate opens, the return of G (M1 turning off) and the return of W lift the top plate by 0 to 0.16 V, more at low inputs. The bottom plate follows through Cs1, and the 70 fF of switch junctions and wire on the bottom node take a share of the step from Cs1. The voltage across Cs1 moves by about 1.8 % of the bottom plate's own move while the node's charge stays put. That share is not linear in the input, so the bench read 75.9 dB at tt for a sample that was clean.

We traced it in a plain ngspice deck with the sampler bench's circuit, source and full 136-clock record, on the schematic of commit def02d0 (2026-12-25), reading the differential voltage across Cs1 of all 128 samples at fixed delays after phi1e falls:

.. list-table::
   :header-rows: 1

   * - Read after phi1e falls (ns)
     - SFDR at tt (dB)
     - SFDR at ff_hot (dB)
   * - 0.3
     - 127.8
     - 114.5
   * - 2.1
     - 127.8
     - 115.5
   * - 2.4
     - 127.9
     - 80.3
   * - 2.8
     - 98.6
     - 77.3
   * - 3.4
     - 78.4
     - 77.2
   * - 4.5 at tt, 3.55 at ff_hot (the bench's read time)
     - 75.9
     - 77.2

The drop starts when G returns (2.79 ns after phi1e falls at tt, 2.14 ns at ff_hot) and goes on while W returns, 0.5 to 0.6 ns later. Across the 128 samples, the change of each half's Cs1 voltage from 0.5 ns to the read time follows the move of its own bottom plate with a slope of 0.0175 at tt and 0.0195 at ff_hot, within 2.3 uV rms. Removing that linear share gives 119.3 dB at tt and 109.5 dB at ff_hot again. The comparison bench reads 0.5 ns after phi1e falls, before G returns, which is why it reads 117.3 dB for the same sampler. The sampler bench read at that time too before commit cbeeeb7.

In the same deck at tt with the two virtual-ground sources split, the differential Cs1 voltage was 0.800000 V or -0.800000 V 1 ns before phi2e fell, with a spread under 0.01 uV over the samples of each bit, and the bottom plate sat at VGND. The charge that phase 2 moves is therefore a constant for each bit minus the bottom node's charge at the read time. Integrating the current of the split sources over phase 2 was tried as a direct check, but it differed from the charge computed from the node voltages by about 1 mV rms of Cs1 voltage per half, with no trend in the input, so ngspice's current integration is too coarse for a check at this level.

Fix
~~~

The bench still reads each sample 0.2 ns before phase 2 starts (before phi2e or phi2, whichever comes first), with M1 and the bottom plate both open, but it reads the bottom node's charge over Cs1 instead of the voltage across Cs1. A copy of one bottom node's parasitic (the stage-1 switch cell held off and the 20 fF wire) and a copy of Cs1 are ramped slowly before clock 8. Their charge against voltage gives Cs1 and the parasitic's charge at each bottom-plate voltage, and each sample is the Cs1 voltage plus the difference of the two halves' parasitic charges over Cs1. Charge that does leave the node, such as leakage through the switches or a bottom plate that opens late, still shows up, since it changes the node's charge and not only its division. The bench stops if a bottom plate is outside the probe's ramp. The former figure is still printed as cs1_voltage_sfdr_db.

Every figure below is from `signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0 -j 1` on the schematic, 2026-12-25, with the bench of commit 234831d and the circuit of commit def02d0, which it does not change.

.. list-table::
   :header-rows: 1

   * - Corner
     - sfdr_db
     - cs1_voltage_sfdr_db
     - stress_ratio
     - Cs1 (pF)
     - Bottom plate at the read (V)
   * - tt
     - 127.59
     - 76.06
     - 1.149
     - 3.971
     - 0.300 to 0.456
   * - ss_cold
     - 122.32
     - 76.03
     - 1.286
     - 4.364
     - 0.292 to 0.436
   * - ff_hot
     - 114.64
     - 77.19
     - 1.253
     - 3.578
     - 0.305 to 0.476

With mismatch, `signoff sim signoff/tisma.toml sampler --corner tt --samples 2 -j 2` on the same commits gave 126.34 and 125.45 dB for the first two of the eight samples of sampler_sfdr_mismatch (76.11 and 76.13 dB for the Cs1 voltage, stress_ratio 1.153 and 1.148). The other six samples were not run.

The stress figure is the circuit's and is unchanged, so sampler_stress stays open for the causes in "Terminal stress in the sampler and booster". The kick that M1 and the booster leave on INP after the sample (13.5 mV at tt, 20.4 mV at ff_hot) lands after the bottom plate has opened and does not reach this sample, but it disturbs the source, and it was left alone.

Setting HG with slow devices and small capacitors
-------------------------------------------------

Failure
~~~~~~~

At ss MOS with 1.08 V, -40 C and the bcs capacitors, HG never set. The sampler bench gave no figure there, because its measure of HG's fall found no crossing, and the ota1_step bench, whose stage 1 has the real sampler, read a step ratio of 1.086. A copy of the sampler bench that saves HG, HC, H, INP, G and W (16 clocks, plain ngspice, schematic of commit c9db59c, 2026-12-26) showed the sampler dead in every track: HG at -0.06 V, G 0.33 V above the input instead of 0.88 V below it, and W at VDDA.

The 37 fF capacitor (5 um square) from PB took HC from 1.08 V to 0.29 V within 0.25 ns of phi1's rise, and MGP began to lift HG. HG reached only 0.27 V, under the threshold of MGL, so MGL never pulled HC to HB. MGQ, whose gate is HG, brought HC back to H in about 3 ns, MGP turned off, and MGZ took HG back to HB. The kick is shared with HC's device capacitance, which the bcs corner does not shrink, and the slow cold devices need the longest time to regenerate.

Fix
~~~

The kick capacitor is 7 um square (about 73 fF). In the same 16-clock deck at that crossing, 6 um and 7 um set HG in every track (HG 0.95 to 1.01 V above the input, G 0.90 to 0.92 V below it, W 0.20 to 0.23 V above it), with the circuit of commit c9db59c and with that of the third stress attempt. With 5 um, doubling MGP's width or halving MGZ's did not set HG. With the fix, `signoff sim benches/crossings.toml ota1_step --corner ss_cold_passives_bcs --samples 0 -j 1` gave a step ratio of 0.9992 (2026-12-26, schematic).

The larger kick also takes HC further below HB at the start of track, where MGP and MGQ see H minus HC. At the three corners (`signoff sim signoff/tisma.toml sampler --corner CORNER --samples 0 -j 1`, schematic, 2026-12-26) it cost stress and gained timing against the third stress attempt with 5 um:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 5 um / 7 um
     - ss_cold, 5 um / 7 um
     - ff_hot, 5 um / 7 um
   * - stress_ratio
     - 1.066 / 1.171
     - 1.072 / 1.196
     - 1.068 / 1.114
   * - worst device, 7 um
     - MGPP, 1.405 V gate to source
     - MGPN, 1.292 V gate to source
     - MGPN, 1.471 V gate to source
   * - sfdr_db
     - 121.71 / 126.77
     - 120.32 / 118.15
     - 113.02 / 114.60
   * - HG opens the A switch before G returns (ns)
     - 0.11 / 0.42
     - -0.17 / 0.60
     - 0.11 / 0.25
   * - G leaves its hold level ahead of W (ns)
     - 0.64 / 0.30
     - 2.99 / 0.78
     - 0.32 / 0.15
   * - G's fall, 10 to 90 % (ns)
     - 2.04 / 1.87
     - 4.42 / 2.47
     - 1.87 / 1.79

We kept 7 um. A sampler that does not sample at one crossing, and a G that returns before the A switch opens at ss_cold, are faults of function, while the stress figure cannot reach 1.0 in this topology (note "Terminal stress in the sampler and booster"). A clamp that keeps HC from falling below HB would recover the stress and was not built.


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
- A 37 fF capacitor from the local phi1b (PB) to HC moves HC across the latch at each phi1 edge. As phi1 falls, HC rises towards H, MGP turns off and MGZ takes HG to HB, which opens the A, B and HB switches within 0.2 to 0.7 ns. As phi1 rises, HC falls and MGP sets HG to H. MGQ and MGL are weak so the kick wins, and MGQ is still strong enough to take HC down with H once HB is pulled down.
- The pull-down MGN1 and MGN2 on PB is now only a keeper that holds HG at ground in hold and in power-down.
- A returns (M4G) and HB is pulled down (HR) 0.5 ns after phi1 falls, on SB and on the inverse of P1D. MHR is slow, so HB falls over about 2 ns and HC follows H down.
- W and B return on P2D, about 1 ns after phi1 falls.

In 12-clock decks at ff_hot (ngspice on the schematic, 2026-12-25) INP moved by less than 3 mV between the fall of phi1 and the return of A, and by about 7 mV when M1 turned off. The sampler bench's figures are in "Terminal stress in the sampler and booster".

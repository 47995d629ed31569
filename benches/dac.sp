* dac: Cs1 settling, the share pulse, and the stage-2 step against the last bit

.include $ROOT/spice/capacitors.spice
.include $ROOT/benches/dac_stage2_pattern.spice

.param period = 195.3125n edge = 0.2n

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vref vref_src 0 {vref}
rref vref_src vref 50
ibias vdda ibias 10u
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ibias pd pdb vref bias1 bias2 vcmi1 vcmi2 vcmo vdda vssa bias

* PHASES
* Time zero is 50 ns into phase 1 of clock 0, because the operating point does not converge with
* both phases open. Clock k starts at k * period - 50 ns.
vphi1 phi1_s 0 PULSE({vdd} 0 45n {edge} {edge} {period - 88n - edge} {period})
vphi1b phi1b_s 0 PULSE(0 {vdd} 45n {edge} {edge} {period - 88n - edge} {period})
vphi1e phi1e_s 0 PULSE({vdd} 0 43n {edge} {edge} {period - 91n - edge} {period})
vphi1eb phi1eb_s 0 PULSE(0 {vdd} 43n {edge} {edge} {period - 91n - edge} {period})
vphi2 phi2_s 0 PULSE(0 {vdd} 50n {edge} {edge} {91n - edge} {period})
vphi2b phi2b_s 0 PULSE({vdd} 0 50n {edge} {edge} {91n - edge} {period})
vphi2e phi2e_s 0 PULSE(0 {vdd} 50n {edge} {edge} {89n - edge} {period})
vphi2eb phi2eb_s 0 PULSE({vdd} 0 50n {edge} {edge} {89n - edge} {period})
vshare share_s 0 PULSE(0 {vdd} {period - 47.5n} {edge} {edge} {3n - edge} {period})
vshareb shareb_s 0 PULSE({vdd} 0 {period - 47.5n} {edge} {edge} {3n - edge} {period})
rphi1 phi1_s phi1 50
rphi1b phi1b_s phi1b 50
rphi1e phi1e_s phi1e 50
rphi1eb phi1eb_s phi1eb 50
rphi2 phi2_s phi2 50
rphi2b phi2b_s phi2b 50
rphi2e phi2e_s phi2e 50
rphi2eb phi2eb_s phi2eb 50
rshare share_s share 50
rshareb shareb_s shareb 50

* RESET OF OTA2 UNTIL CLOCK 1
vrst rst_s 0 PWL(0 {vdd} 145.3125n {vdd} 145.5125n 0)
vrstb rstb_s 0 PWL(0 0 145.3125n 0 145.5125n {vdd})
rrst rst_s rst 50
rrstb rstb_s rstb 50

* DECISIONS
* The seeded pattern drives D and DB through 50 ohm.
rd d_src d 50
rdb db_src db 50

* STAGE 1
* OTA1's virtual grounds are stood in for by a source at the bottom-plate level, because the
* figure here is the DAC's own settling; OTA1's share of it is ota1_step's.
xdac d db phi1 phi2 phi2b share shareb vref top1p top1n dac2p dac2n vdda vssa dac
xcs1p bot1p top1p cs1_array
xcs1n bot1n top1n cs1_array
xswitches1 bot1p bot1n vg1 vg1 vcmi1 phi1e phi1eb phi2e phi2eb vdda vssa stage1_switches
vvg1 vg1 0 0.3

* STAGE 2
* OTA1's outputs are held at their common mode, so Cs2 brings no differential charge and every
* step of OTA2 is Cd2's. Cd2's bottom plates reach OTA2 only through the stage-2 switches.
vo1 o1_src 0 {vdd/2}
ro1p o1_src o1p 50
ro1n o1_src o1n 50
xswitches2 o1p o1n top2p top2n bot2p bot2n vg2p vg2n vcmi2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ vdda vssa stage2_switches
xcs2p bot2p top2p cs2_array
xcs2n bot2n top2n cs2_array
xcd2p bot2p dac2p cd2_array
xcd2n bot2n dac2n cd2_array
xota2 vg2n vg2p o2p o2n vcmo vcmi2 phi1 phi1b phi2 phi2b rst rstb bias2 pd pdb vdda vssa ota2
xci2p vg2p o2p ci2_array
xci2n vg2n o2n ci2_array
xcomparator o2p o2n vssa q qb vdda vssa comparator

* WIRE LOADS OF THE MODULATOR
cwl_top1p top1p 0 80f
cwl_top1n top1n 0 80f
cwl_bot1p bot1p 0 20f
cwl_bot1n bot1n 0 20f
cwl_top2p top2p 0 15f
cwl_top2n top2n 0 15f
cwl_dac2p dac2p 0 10f
cwl_dac2n dac2n 0 10f
cwl_bot2p bot2p 0 10f
cwl_bot2n bot2n 0 10f
cwl_vg2p vg2p 0 10f
cwl_vg2n vg2n 0 10f
cwl_o2p o2p 0 30f
cwl_o2n o2n 0 30f
cwl_d d 0 20f
cwl_db db 0 20f
cwl_phi1 phi1 0 100f
cwl_phi1b phi1b 0 100f
cwl_phi1e phi1e 0 100f
cwl_phi1eb phi1eb 0 100f
cwl_phi2 phi2 0 100f
cwl_phi2b phi2b 0 100f
cwl_phi2e phi2e 0 100f
cwl_phi2eb phi2eb 0 100f
cwl_share share 0 50f
cwl_shareb shareb 0 50f

* SAVED CMFB STATE
* As in ota1_step, the CMFB node and the virtual grounds are tied to their steady state for the
* operating point and released over the first nanosecond.
bcm2 cmref2 0 v = v(xota2.vbn) + 0.5 * (v(o2p) + v(o2n)) - v(vcmo)
btie2 xota2.cmc cmref2 i = (v(xota2.cmc) - v(cmref2)) * max(0, 1 - time / 1n)
btie5 vg2p vcmi2 i = (v(vg2p) - v(vcmi2)) * max(0, 1 - time / 1n)
btie6 vg2n vcmi2 i = (v(vg2n) - v(vcmi2)) * max(0, 1 - time / 1n)

.control
set num_threads=1
save top1p top1n bot1p bot1n o2p o2n d vref
tran 0.05n 4640n 0 0.5n
let dp = v(top1p) - v(bot1p)
let dn = v(top1n) - v(bot1n)
let vo2 = v(o2p) - v(o2n)
let missing = 0

* CLOCK BY CLOCK
* Clock k starts at k * period - 50 ns. Cs1 is read 20 ns into phase 2 and at its end, the
* share residue 6 ns into phase 1 of the next clock, OTA2 before and after phase 2.
let settle_worst = 0
let residue_worst = 0
let level_sum = 0
let sum_flip = 0
let count_flip = 0
let sum_repeat = 0
let count_repeat = 0
let sum_all = 0
let sign_errors = 0
let last_bit = -1
let k = 1
while k le 22
  let start = k * 195.3125e-9 - 50e-9
  let t_bit = start + 150e-9
  let t_a = start + 120e-9
  let t_f = start + 188e-9
  let t_b = start + 98e-9
  let t_s = start + 195.3125e-9 + 6e-9
  let bit = 1e30
  let pa = 1e30
  let pf = 1e30
  let na = 1e30
  let nf = 1e30
  let ob = 1e30
  let of = 1e30
  let sp = 1e30
  let sn = 1e30
  let vr = 1e30
  meas tran bit find v(d) at = $&t_bit
  meas tran pa find dp at = $&t_a
  meas tran pf find dp at = $&t_f
  meas tran na find dn at = $&t_a
  meas tran nf find dn at = $&t_f
  meas tran ob find vo2 at = $&t_b
  meas tran of find vo2 at = $&t_f
  meas tran sp find v(top1p) at = $&t_s
  meas tran sn find v(top1n) at = $&t_s
  meas tran vr find v(vref) at = $&t_f
  let missing = missing + (bit gt 1e29) + (pa gt 1e29) + (pf gt 1e29) + (na gt 1e29) + (nf gt 1e29)
  let missing = missing + (ob gt 1e29) + (of gt 1e29) + (sp gt 1e29) + (sn gt 1e29) + (vr gt 1e29)
  let high = bit gt 0.5
  let settle = 100 * abs(pa - pf) / vr
  let settle_worst = (settle gt settle_worst) * settle + (settle le settle_worst) * settle_worst
  let settle = 100 * abs(na - nf) / vr
  let settle_worst = (settle gt settle_worst) * settle + (settle le settle_worst) * settle_worst
  let residue = 1000 * abs(sp - sn)
  let residue_worst = (residue gt residue_worst) * residue + (residue le residue_worst) * residue_worst
  let level_sum = level_sum + 500 * (sp + sn)

  * D high must move OTA2's output down
  let step = of - ob
  let sign_errors = sign_errors + high * (step ge 0) + (1 - high) * (step le 0)
  let size = abs(step)
  let sum_all = sum_all + size
  if k ge 2
    let flip = high ne last_bit
    let sum_flip = sum_flip + flip * size
    let count_flip = count_flip + flip
    let sum_repeat = sum_repeat + (1 - flip) * size
    let count_repeat = count_repeat + (1 - flip)
  end
  let last_bit = high
  let k = k + 1
end

* FIGURES
* A measure that did not run leaves its 1e30 marker and no figure is printed.
* What each figure would miss:
*   stage2_memory_pct   a gain error common to flips and repeats
*   stage2_step_ratio   memory that cancels between flips and repeats, and settling inside 1 %
*   stage2_sign_errors  any error of size, only polarity counts
*   dac_settle_pct      Cs1 only, at a reference held by 50 ohm rather than the bias cell's buffer
*   dac_share_residue_mv  the sampler's junctions, which only sampler_stress sees
if missing eq 0
  let mean_flip = sum_flip / count_flip
  let mean_repeat = sum_repeat / count_repeat
  let mean_step = sum_all / 22
  let memory = 100 * abs(mean_flip - mean_repeat) / mean_step
  let ratio = mean_step / (vr / 6)
  let level = level_sum / 22
  echo "dac_settle_pct = $&settle_worst"
  echo "dac_share_residue_mv = $&residue_worst"
  echo "dac_share_level_mv = $&level"
  echo "stage2_step_flip_v = $&mean_flip"
  echo "stage2_step_repeat_v = $&mean_repeat"
  echo "stage2_flips = $&count_flip"
  echo "stage2_repeats = $&count_repeat"
  echo "stage2_step_ratio = $&ratio"
  echo "stage2_sign_errors = $&sign_errors"
  echo "stage2_memory_pct = $&memory"
else
  echo "dac: $&missing measures did not run"
end
rusage time
.endc
.end

OTA1 settling of a full-scale DAC step in stage 1

.include $ROOT/spice/capacitors.spice
.include $ROOT/spice/sampler.spice

.param period = 195.3125n edge = 0.2n vwb = 0.2

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vref vref 0 {vref}
vwbpin vwb 0 {vdd - vwb}
ibias vdda ibias 10u
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ibias pd pdb vref bias1 bias2 vcmi1 vcmi2 vcmo vdda vssa bias

* PHASES
* Time zero is 50 ns into phase 1 of clock 0, because the operating point does not converge with
* both phases open. Clock k starts at k * period - 50 ns, and the phases follow the clock generator's
* (phi1e 2 to 93 ns, share 2.5 to 5.5 ns, phi1 7 to 95 ns, phi2e 100 to 189 ns, phi2 100 to 191 ns).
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

* RESET UNTIL CLOCK 1
vrst rst_s 0 PWL(0 {vdd} 145.3125n {vdd} 145.5125n 0)
vrstb rstb_s 0 PWL(0 0 145.3125n 0 145.5125n {vdd})
rrst rst_s rst 50
rrstb rstb_s rstb 50

* DAC BITS
* D alternates from clock 1 so that clock 6 steps from -FS to +FS, and holds +FS in clock 7.
vd d_s 0 PWL(0 0 390.625n 0 390.825n {vdd} 585.9375n {vdd} 586.1375n 0 781.25n 0 781.45n {vdd}
+ 976.5625n {vdd} 976.7625n 0 1171.875n 0 1172.075n {vdd})
vdb db_s 0 PWL(0 {vdd} 390.625n {vdd} 390.825n 0 585.9375n 0 586.1375n {vdd} 781.25n {vdd} 781.45n 0
+ 976.5625n 0 976.7625n {vdd} 1171.875n {vdd} 1172.075n 0)
rd d_s d 50
rdb db_s db 50

* INPUT, 50 OHM DIFFERENTIAL
* Mid-scale until clock 7, then -FS against the DAC at +FS.
vinp srcp 0 PWL(0 0.4 1317.6875n 0.4 1317.8875n 0)
vinn srcn 0 PWL(0 0.4 1317.6875n 0.4 1317.8875n 0.8)
rinp srcp inp 25
rinn srcn inn 25

* STAGE 1
xsampler inp inn top1p top1n vwb phi1 vdda vssa sampler
xcs1p bot1p top1p cs1_array
xcs1n bot1n top1n cs1_array
xswitches1 bot1p bot1n vg1p vg1n vcmi1 phi1e phi1eb phi2e phi2eb vdda vssa stage1_switches
xota1 vg1n vg1p o1p o1n vcmo vcmi1 phi1 phi1b phi2 phi2b rst rstb bias1 pd pdb vdda vssa ota1
xci1p vg1p o1p ci1_array
xci1n vg1n o1n ci1_array

* STAGE 2
xswitches2 o1p o1n top2p top2n bot2p bot2n vg2p vg2n vcmi2 phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb
+ vdda vssa stage2_switches
xcs2p bot2p top2p cs2_array
xcs2n bot2n top2n cs2_array
xcd2p bot2p dac2p cd2_array
xcd2n bot2n dac2n cd2_array
xota2 vg2n vg2p o2p o2n vcmo vcmi2 phi1 phi1b phi2 phi2b rst rstb bias2 pd pdb vdda vssa ota2
xci2p vg2p o2p ci2_array
xci2n vg2n o2n ci2_array
xdac d db phi1 phi2 phi2b share shareb vref top1p top1n dac2p dac2n vdda vssa dac

* WIRE LOADS OF THE MODULATOR
cwl_top1p top1p 0 80f
cwl_top1n top1n 0 80f
cwl_bot1p bot1p 0 20f
cwl_bot1n bot1n 0 20f
cwl_vg1p vg1p 0 20f
cwl_vg1n vg1n 0 20f
cwl_o1p o1p 0 60f
cwl_o1n o1n 0 60f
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
* For the operating point each SC-CMFB node is tied to its steady state, VBN plus the output
* common-mode error, and each virtual ground to its bottom-plate level. The ties fade out over
* the first nanosecond, which skips the wake-up of uncharged CMFB capacitors. A large inductor
* would do the same in .ac, but makes the transient matrix ill-conditioned.
bcm1 cmref1 0 v = v(xota1.vbn) + 0.5 * (v(o1p) + v(o1n)) - v(vcmo)
bcm2 cmref2 0 v = v(xota2.vbn) + 0.5 * (v(o2p) + v(o2n)) - v(vcmo)
btie1 xota1.cmc cmref1 i = (v(xota1.cmc) - v(cmref1)) * max(0, 1 - time / 1n)
btie2 xota2.cmc cmref2 i = (v(xota2.cmc) - v(cmref2)) * max(0, 1 - time / 1n)
btie3 vg1p vcmi1 i = (v(vg1p) - v(vcmi1)) * max(0, 1 - time / 1n)
btie4 vg1n vcmi1 i = (v(vg1n) - v(vcmi1)) * max(0, 1 - time / 1n)
btie5 vg2p vcmi2 i = (v(vg2p) - v(vcmi2)) * max(0, 1 - time / 1n)
btie6 vg2n vcmi2 i = (v(vg2n) - v(vcmi2)) * max(0, 1 - time / 1n)

* FIGURES
* What each figure would miss:
*   error_pct        a wrong capacitor ratio, DAC level or polarity, since it is relative to the
*                    step actually made; step_ratio covers those
*   step_ratio       settling within 1 %, which error_pct covers
*   worst_error_pct  printed only, no row; the -FS input case
*   all of them      the CMFB start-up, skipped by the saved state, and mismatch outside tt

.control
set num_threads=1
save v(o1p) v(o1n) v(o2p) v(o2n) v(vg1p) v(vg1n) v(vref)
tran 0.05n 1510n 0 0.5n
let vd = v(o1p) - v(o1n)
wrdata step.txt vd

* MID-SCALE INPUT, DAC FROM -FS TO +FS IN CLOCK 6
* The settled value is taken 88 ns into phase 2, just before phi2e opens the bottom plates.
let v_start = 0
let v_at = 0
let v_final = 0
meas tran v_start find vd at = 1221.875n
meas tran v_at find vd at = 1301.875n
meas tran v_final find vd at = 1309.875n
let step_v = v_final - v_start
let error_pct = abs(v_at - v_final) / abs(step_v) * 100
let band = abs(vd - v_final) / abs(step_v) * 100
let t_out = 0
meas tran t_out when band = 0.05 cross = last from = 1221.875n to = 1309.875n
let settle_ns = (t_out - 1221.875e-9) * 1e9
echo "step_v = $&step_v"

* STEP AGAINST THE CAPACITOR RATIO
* With the input at mid-scale the DAC at +FS must move the output down by VREF Cs1 / Ci1, so a
* wrong unit count, DAC level or polarity shows here even when the step settles.
let vr = 0
meas tran vr find v(vref) at = 1301.875n
let step_ratio = -step_v / (vr / 6)
echo "step_ratio = $&step_ratio"
echo "error_pct = $&error_pct"
echo "settle_ns = $&settle_ns"

* INPUT AT -FS, DAC AT +FS IN CLOCK 7
let w_start = 0
let w_at = 0
let w_final = 0
meas tran w_start find vd at = 1417.1875n
meas tran w_at find vd at = 1497.1875n
meas tran w_final find vd at = 1505.1875n
let worst_step_v = w_final - w_start
let worst_error_pct = abs(w_at - w_final) / abs(worst_step_v) * 100
echo "worst_step_v = $&worst_step_v"
echo "worst_error_pct = $&worst_error_pct"

* OUTPUT COMMON MODES AT THE END
let o1_cm = (v(o1p) + v(o1n)) / 2
let o2_cm = (v(o2p) + v(o2n)) / 2
meas tran ota1_cm find o1_cm at = 1505.1875n
meas tran ota2_cm find o2_cm at = 1505.1875n
.endc
.end

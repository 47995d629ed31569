* gate-and-bulk sampler, coherent SFDR and terminal stress
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/capacitors.spice
.include $ROOT/benches/dac_pattern.spice

.param vwb=0.2 fin={27 * 5.12e6 / 128} period=195.3125n

* SUPPLIES AND REFERENCES
* Everything ramps up from 0 V over 20 ns. ngspice finds no operating point
* for the clock generator at ss_cold, and a powered-up start from 0 V needs none.
vdda vdda 0 PWL(0 0 20n {vdd})
vddd vddd 0 PWL(0 0 20n {vdd})
vref vref 0 PWL(0 0 20n {vref})
vwbpin vwb 0 PWL(0 0 20n {vdd - vwb})
vcmi vcmi 0 PWL(0 0 20n 0.3)
vgnd vgnd 0 PWL(0 0 20n 0.3)

* SOURCE, 50 OHM DIFFERENTIAL
vsp srcp 0 SIN(0.4 0.4 {fin} 0 0 0)
vsn srcn 0 SIN(0.4 -0.4 {fin} 0 0 0)
rsp srcp inp 25
rsn srcn inn 25

* CLOCK GENERATOR
vclk clk_s 0 PULSE(0 {vdd} 0 0.2n 0.2n {period / 2 - 0.2n} {period})
rclk clk_s clk 50
ven en 0 PWL(0 0 20n {vdd})
xclock clk en phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb share shareb strobe vddd 0 clockgen

* PHASE LOADS
* Wire estimates as in the modulator, plus the OTA and stage-2 switch gates
* that this testbench leaves out.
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
cwl_strobe strobe 0 30f
cother_phi1 phi1 0 0.5p
cother_phi1b phi1b 0 0.5p
cother_phi2 phi2 0 0.3p
cother_phi2b phi2b 0 0.3p
cother_phi2e phi2e 0 0.2p
cother_strobe strobe 0 20f

* SAMPLER
xdut inp inn outp outn vwb phi1 vdda 0 sampler

* STAGE-1 LOAD
xcs1p botp outp cs1_array
xcs1n botn outn cs1_array
xswitches1 botp botn vgnd vgnd vcmi phi1e phi1eb phi2e phi2eb vdda 0 stage1_switches
xdac d db phi1 phi2 phi2b share shareb vref outp outn top2p top2n vdda 0 dac
xcd2p 0 top2p cd2_array
xcd2n 0 top2n cd2_array
cwl_outp outp 0 80f
cwl_outn outn 0 80f
cwl_botp botp 0 20f
cwl_botn botn 0 20f
cwl_d d 0 20f
cwl_db db 0 20f

* BOTTOM-PLATE PARASITIC PROBE
* A copy of one bottom node's parasitic (the stage-1 switches held off and the
* wire) and a copy of Cs1 are ramped slowly before clock 8. Their charge
* against voltage turns each held sample into the charge of the floating
* bottom node, which is what phase 2 transfers.
xprobe probe vcmi vgnd vgnd vcmi 0 vdda 0 vdda vdda 0 stage1_switches
cwl_probe probe 0 20f
vprobe probe 0 PWL(0 0 20n 0.15 600n 0.15 1500n 0.75)
xprobecs probecs 0 cs1_array
vprobecs probecs 0 PWL(0 0 600n 0 1500n 0.6)

.control
set num_threads=1
save v(phi1e) v(phi2) v(srcp) v(botp) v(botn)
+ v(outp) v(xdut.gp) v(inp) v(xdut.wp) v(xdut.xcore.yp) v(xdut.xcore.hgp) v(xdut.ap) v(xdut.xcore.hp)
+ v(xdut.d) v(vdda) v(xdut.bp) v(xdut.xcore.hbp) v(xdut.hr) v(xdut.kb) v(xdut.xcore.hcp) v(phi1)
+ v(xdut.xcore.hmp) v(xdut.sb) v(outn) v(xdut.gn) v(inn) v(xdut.wn) v(xdut.xcore.yn) v(xdut.xcore.hgn)
+ v(xdut.an) v(xdut.xcore.hn) v(xdut.bn) v(xdut.xcore.hbn) v(xdut.xcore.hcn) v(xdut.xcore.hmn)
+ v(xdut.xboost.s) v(xdut.xboost.d1) v(xdut.xboost.d2) v(xdut.xboost.o1) v(xdut.xboost.db) v(xdut.xboost.m4g)
+ v(xdut.pb) v(xdut.xboost.r1) v(xdut.xboost.kda) v(xdut.xboost.ke) v(xdut.xboost.kdm)
+ v(xdut.xboost.kea) v(xdut.xboost.kd) v(xdut.xboost.kem) v(xdut.xboost.kdb) v(xdut.xboost.keb)
+ v(xdut.xboost.k) v(xdut.xboost.xp) v(vwb) v(xdut.xboost.s2) v(xdut.xboost.qp) v(xdut.xboost.qip)
+ v(xdut.xboost.qbp) v(xdut.xboost.xn) v(xdut.xboost.qn) v(xdut.xboost.qin) v(xdut.xboost.qbn)
+ v(xdut.xboost.p1d) v(xdut.xboost.sb_x) v(xdut.xboost.t1_in) v(xdut.xboost.t1_x) v(xdut.xboost.t1_rc)
+ v(xdut.xboost.p1db) v(xdut.xboost.t2_in) v(xdut.xboost.t2_x) v(xdut.xboost.t2_rc)
+ v(xdut.xboost.p2db) v(xdut.xboost.p2d) v(xdut.xboost.sb2) v(xdut.xboost.sb2_x) v(xdut.xboost.qd) v(xdut.xboost.qd_x) v(xdut.xboost.qd_y) v(xdut.xboost.m4gb) v(xdut.xboost.qsp) v(xdut.xboost.qsn)
+ v(phi2e) i(vprobe) i(vprobecs)
tran 0.2n 26562.5n 0 1n
let tclk = 195.3125e-9
let clocks = 136
let points_per_clock = length(time) / clocks
echo "points_per_clock = $&points_per_clock"

* EDGES OF CLOCK 8
* Everything below is read from clock 8 on, past the clock generator's
* start-up; the phases repeat every clock from there.
let vd = 0
meas tran vd find v(vdda) at=100n
let vh = vd / 2
let vl = vd / 10
let start = 8 * tclk
let bp_open = 0
let m1_close = 0
let phi2_on = 0
let phi2e_on = 0
let phi1_on = 0
meas tran bp_open when v(phi1e)=$&vh fall=1 td=$&start
meas tran m1_close when v(phi1)=$&vh fall=1 td=$&start
meas tran phi2_on when v(phi2)=$&vl rise=1 td=$&start
meas tran phi2e_on when v(phi2e)=$&vl rise=1 td=$&start
meas tran phi1_on when v(phi1)=$&vh rise=1 td=$&bp_open
if bp_open < start | m1_close < bp_open | phi2_on < m1_close | phi2e_on < m1_close | phi1_on < phi2_on
  echo "phase edges of clock 8 did not measure or are out of order"
  quit 1
end
let phase2 = phi2_on
if phi2e_on < phi2_on
  let phase2 = phi2e_on
end

* BOTTOM-NODE CHARGE
* Cs1's capacitance, and the probe's parasitic charge from 0.15 V up to v,
* which is the integral of i(vprobe) over the ramp up to the time it reads v.
let ramp_from = 600e-9
let ramp_to = 1500e-9
let probe_low = 0.15
let probe_slope = 0.6 / (ramp_to - ramp_from)
let qcs = 0
meas tran qcs integ i(vprobecs) from=$&ramp_from to=$&ramp_to
let cs1 = -qcs / 0.6
if cs1 < 1e-12
  echo "Cs1 capacitance did not measure"
  quit 1
end
let cs1_pf = cs1 * 1e12
echo "cs1_pf = $&cs1_pf"

* HELD SAMPLES
* Each sample is read 0.2 ns before phi2e or phi2 starts, whichever is first:
* the bottom plate and M1 are both open by then and phase 2 has not begun.
* The sample is the charge of each floating bottom node over Cs1, not the
* voltage across Cs1. Once the bottom plate is open, M1's turn-off and W's
* return lift the top plate by 0 to 0.16 V with the input; the bottom plate
* follows, and the 70 fF of switch junctions and wire on it take about 1.8 %
* of that step from Cs1. The bottom node's charge does not change, and it is
* what phase 2 transfers, so reading the voltage alone shows a distortion
* that the modulator never sees.
let dv = v(outp) - v(botp) - v(outn) + v(botn)
let samples = vector(128)
let voltages = vector(128)
let inputs = vector(128)
let n = 0
while n < 128
  let t = phase2 - 0.2e-9 + n * tclk
  let held = 1e9
  let vbp = 1e9
  let vbn = 1e9
  meas tran held find dv at=$&t
  meas tran vbp find v(botp) at=$&t
  meas tran vbn find v(botn) at=$&t
  let tb = bp_open + n * tclk
  let vin = 1e9
  meas tran vin find v(inp) at=$&tb
  if held > 1e8 | vin > 1e8 | vbp > 1e8 | vbn > 1e8
    echo "held sample $&n did not measure"
    quit 1
  end
  if vbp < 0.16 | vbp > 0.74 | vbn < 0.16 | vbn > 0.74
    echo "bottom plate of sample $&n is outside the probe's ramp"
    quit 1
  end
  let tp = ramp_from + (vbp - probe_low) / probe_slope
  let tn = ramp_from + (vbn - probe_low) / probe_slope
  let qp = 1e9
  let qn = 1e9
  meas tran qp integ i(vprobe) from=$&ramp_from to=$&tp
  meas tran qn integ i(vprobe) from=$&ramp_from to=$&tn
  if qp > 1e8 | qn > 1e8
    echo "parasitic charge of sample $&n did not measure"
    quit 1
  end
  let samples[n] = held + (qp - qn) / cs1
  let voltages[n] = held
  let inputs[n] = vin
  let n = n + 1
end

* SEQUENCE AT THE END OF TRACK
* For each held sample: G starts its return (0.25 V above its track level)
* after the bottom plate opens and after HG has come within 0.25 V of INP,
* which opens the A switch, W settles
* at VDDA after that and before phi2, and INP stays quiet before the bottom
* plate opens. The kick that M1 and the booster leave on INP after the sample
* is printed too. SFDR alone would miss a booster that returns A through a
* closed A switch (the kick then depends on the input and lands while M1 is
* still on), and the stress figure would miss W returning before G.
let wtop = vd - 0.05
let gate_in = v(xdut.gp) - v(inp)
let hg_in = v(xdut.xcore.hgp) - v(inp)
let inp_error = v(inp) - v(srcp)
let bp_to_g = 1e9
let hg_to_g = 1e9
let w_after_g = 1e9
let w_to_phi2 = 1e9
let quiet = 0
let kick = 0
let n = 0
while n < 128
  let tbp = bp_open + n * tclk
  let tp2 = phi2_on + n * tclk
  let from = tbp - 3e-9
  let before = tbp - 0.5e-9
  let g0 = 1e9
  meas tran g0 find gate_in at=$&before
  let glevel = g0 + 0.25
  let tg = 0
  let tw = 0
  let thg = 0
  meas tran tg when gate_in=$&glevel rise=1 td=$&before
  meas tran thg when hg_in=0.25 fall=1 td=$&before
  meas tran tw when v(xdut.wp)=$&wtop rise=1 td=$&from
  let qhigh = 1e9
  let qlow = 1e9
  let khigh = 1e9
  let klow = 1e9
  meas tran qhigh max inp_error from=$&from to=$&before
  meas tran qlow min inp_error from=$&from to=$&before
  meas tran khigh max inp_error from=$&tbp to=$&tp2
  meas tran klow min inp_error from=$&tbp to=$&tp2
  if g0 > 1e8 | tg < from | tw < from | thg < from | qhigh > 1e8 | qlow > 1e8 | khigh > 1e8 | klow > 1e8
    echo "end-of-track edges of sample $&n did not measure"
    quit 1
  end
  let a = (tg - tbp) * 1e9
  let bp_to_g = (a lt bp_to_g) * a + (a ge bp_to_g) * bp_to_g
  let a = (tg - thg) * 1e9
  let hg_to_g = (a lt hg_to_g) * a + (a ge hg_to_g) * hg_to_g
  let a = (tw - tg) * 1e9
  let w_after_g = (a lt w_after_g) * a + (a ge w_after_g) * w_after_g
  let a = (tp2 - tw) * 1e9
  let w_to_phi2 = (a lt w_to_phi2) * a + (a ge w_to_phi2) * w_to_phi2
  let a = abs(qhigh) * 1e3
  let quiet = (a gt quiet) * a + (a le quiet) * quiet
  let a = abs(qlow) * 1e3
  let quiet = (a gt quiet) * a + (a le quiet) * quiet
  let a = abs(khigh) * 1e3
  let kick = (a gt kick) * a + (a le kick) * kick
  let a = abs(klow) * 1e3
  let kick = (a gt kick) * a + (a le kick) * kick
  let n = n + 1
end
echo "bp_to_g_return_ns = $&bp_to_g"
echo "hg_low_to_g_ns = $&hg_to_g"
echo "w_after_g_ns = $&w_after_g"
echo "w_to_phi2_ns = $&w_to_phi2"
echo "inp_error_before_sample_mv = $&quiet"
echo "inp_kick_after_sample_mv = $&kick"

* SEQUENCE AT THE START OF TRACK
* W must leave VDDA before or with G leaving its hold level, and G must take
* 2 ns or more from 10 to 90 % of its fall. The stress figure would miss a
* fast G fall at an input where the drain happens to sit near the source.
let w_lead = 1e9
let g_fall = 1e9
let n = 0
while n < 127
  let ton = phi1_on + n * tclk
  let before = ton - 0.5e-9
  let settled = ton + 20e-9
  let ghold = 1e9
  let gtrack = 1e9
  meas tran ghold find v(xdut.gp) at=$&before
  meas tran gtrack find v(xdut.gp) at=$&settled
  let step = ghold - gtrack
  let g10 = ghold - 0.1 * step
  let g90 = ghold - 0.9 * step
  let wlevel = vd - 0.05
  let tg10 = 0
  let tg90 = 0
  let tw = 0
  meas tran tg10 when v(xdut.gp)=$&g10 fall=1 td=$&before
  meas tran tg90 when v(xdut.gp)=$&g90 fall=1 td=$&before
  meas tran tw when v(xdut.wp)=$&wlevel fall=1 td=$&before
  if ghold > 1e8 | gtrack > 1e8 | tg10 < before | tg90 < before | tw < before
    echo "start-of-track edges of track $&n did not measure"
    quit 1
  end
  let a = (tg10 - tw) * 1e9
  let w_lead = (a lt w_lead) * a + (a ge w_lead) * w_lead
  let a = (tg90 - tg10) * 1e9
  let g_fall = (a lt g_fall) * a + (a ge g_fall) * g_fall
  let n = n + 1
end
echo "w_lead_g_ns = $&w_lead"
echo "g_fall_ns = $&g_fall"

* BOOSTER MEMORY
* C_gate's voltage just before each track against the input it last
* tracked: the slope is the part of the last sample that the boost keeps.
let cgate_v = v(xdut.ap) - v(xdut.gp)
let cgate = vector(127)
let last = vector(127)
let n = 0
while n < 127
  let t = phi1_on - 0.5e-9 + n * tclk
  let vc = 1e9
  meas tran vc find cgate_v at=$&t
  if vc > 1e8
    echo "C_gate voltage $&n did not measure"
    quit 1
  end
  let cgate[n] = vc
  let last[n] = inputs[n]
  let n = n + 1
end
let dx = last - mean(last)
let dy = cgate - mean(cgate)
let memory = 100 * abs(mean(dx * dy) / mean(dx * dx))
let cgate_mean = mean(cgate)
echo "memory_pct = $&memory"
echo "cgate_v = $&cgate_mean"

* STRESS WAVEFORMS
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(xdut.gp) v(inp) v(xdut.wp) v(xdut.xcore.yp) v(xdut.xcore.hgp) v(xdut.ap) v(xdut.xcore.hp) v(xdut.d) v(vdda) v(xdut.bp) v(xdut.xcore.hbp) v(xdut.hr) v(xdut.kb) v(xdut.xcore.hcp) v(phi1) v(xdut.xcore.hmp) v(xdut.sb) v(outn) v(xdut.gn) v(inn) v(xdut.wn) v(xdut.xcore.yn) v(xdut.xcore.hgn) v(xdut.an) v(xdut.xcore.hn) v(xdut.bn) v(xdut.xcore.hbn) v(xdut.xcore.hcn) v(xdut.xcore.hmn) v(xdut.xboost.s) v(xdut.xboost.d1) v(xdut.xboost.d2) v(xdut.xboost.o1) v(xdut.xboost.db) v(xdut.xboost.m4g) v(xdut.pb) v(xdut.xboost.r1) v(xdut.xboost.kda) v(xdut.xboost.ke) v(xdut.xboost.kdm) v(xdut.xboost.kea) v(xdut.xboost.kd) v(xdut.xboost.kem) v(xdut.xboost.kdb) v(xdut.xboost.keb) v(xdut.xboost.k) v(xdut.xboost.xp) v(vwb) v(xdut.xboost.s2) v(xdut.xboost.qp) v(xdut.xboost.qip) v(xdut.xboost.qbp) v(xdut.xboost.xn) v(xdut.xboost.qn) v(xdut.xboost.qin) v(xdut.xboost.qbn) v(xdut.xboost.p1d) v(xdut.xboost.sb_x) v(xdut.xboost.t1_in) v(xdut.xboost.t1_x) v(xdut.xboost.t1_rc) v(xdut.xboost.p1db) v(xdut.xboost.t2_in) v(xdut.xboost.t2_x) v(xdut.xboost.t2_rc) v(xdut.xboost.p2db) v(xdut.xboost.p2d) v(xdut.xboost.sb2) v(xdut.xboost.sb2_x) v(xdut.xboost.qd) v(xdut.xboost.qd_x) v(xdut.xboost.qd_y) v(xdut.xboost.m4gb) v(xdut.xboost.qsp) v(xdut.xboost.qsn)
setplot new
let held = tran1.samples
let voltage = tran1.voltages
unset wr_vecnames
wrdata held.txt held
wrdata cs1_voltage.txt voltage
.endc
.end

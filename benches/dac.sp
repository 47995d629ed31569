* dac: settling of Cs1 through the feedback DAC and the stage-1 virtual-ground switches

.param period=195.3n
.param edge=200p

* SUPPLIES
vdda vdda 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 50
vcmi vcmi_src 0 0.3
rcmi vcmi_src vcmi 50
vvg vg 0 0.3

* CLOCKS
vphi1e phi1e_src 0 pulse(0 {vdd} 2n {edge} {edge} 91n {period})
vphi1eb phi1eb_src 0 pulse({vdd} 0 2n {edge} {edge} 91n {period})
vphi2e phi2e_src 0 pulse(0 {vdd} 100n {edge} {edge} 89n {period})
vphi2eb phi2eb_src 0 pulse({vdd} 0 100n {edge} {edge} 89n {period})
vphi2 phi2_src 0 pulse(0 {vdd} 100n {edge} {edge} 91n {period})
vphi2b phi2b_src 0 pulse({vdd} 0 100n {edge} {edge} 91n {period})
vshare share_src 0 pulse(0 {vdd} 192.5n {edge} {edge} 3n {period})
vshareb shareb_src 0 pulse({vdd} 0 192.5n {edge} {edge} 3n {period})
rphi1e phi1e_src phi1e 50
rphi1eb phi1eb_src phi1eb 50
rphi2e phi2e_src phi2e 50
rphi2eb phi2eb_src phi2eb 50
rphi2 phi2_src phi2 50
rphi2b phi2b_src phi2b 50
rshare share_src share 50
rshareb shareb_src shareb 50

* DECISIONS
* high in clock 0, low in clock 1, high in clock 2, changing in the strobe window
vd d_src 0 pwl(0 {vdd} 225n {vdd} 225.2n 0 420n 0 420.2n {vdd})
vdb db_src 0 pwl(0 0 225n 0 225.2n {vdd} 420n {vdd} 420.2n 0)
rd d_src d 50
rdb db_src db 50

* BLOCKS
xdac d db phi2 phi2b share shareb vref top1p top1n top2p top2n vdda 0 dac
xsw botp botn vg vg vcmi phi1e phi1eb phi2e phi2eb vdda 0 stage1_switches

* LOADS
* Cs1 with a bottom-plate parasitic, Cd2 into a stage-2 bottom plate held at 0.5 V
cs1p top1p botp 4p
cs1n top1n botn 4p
cbotp botp 0 0.2p
cbotn botn 0 0.2p
vbot2 bot2 0 0.5
cd2p top2p bot2 0.33p
cd2n top2n bot2 0.33p
ctopp top1p 0 0.3p
ctopn top1n 0 0.3p

.control
set num_threads=1
save top1p top1n botp botn top2p top2n vref_src
tran 0.4n 590n
let npoints = length(time) / 3.02
echo "dac_points_per_clock = $&npoints"
let dp = v(top1p) - v(botp)
let dn = v(top1n) - v(botn)

* clock 1 (decision low) and clock 2 (decision high), both sides
meas tran p1a find dp at=315.4n
meas tran p1f find dp at=383.6n
meas tran n1a find dn at=315.4n
meas tran n1f find dn at=383.6n
meas tran p2a find dp at=510.7n
meas tran p2f find dp at=578.9n
meas tran n2a find dn at=510.7n
meas tran n2f find dn at=578.9n
meas tran q2a find v(top2p) at=510.7n
meas tran q2f find v(top2p) at=578.9n

* share: plates equal and near 0.4 V as phase 1 of clock 3 begins
meas tran sp find v(top1p) at=587.5n
meas tran sn find v(top1n) at=587.5n

meas tran vr find v(vref_src) at=580n
let ea = abs(p1a - p1f)
let eb = abs(n1a - n1f)
let ec = abs(p2a - p2f)
let ed = abs(n2a - n2f)
let eab = (ea gt eb) * ea + (ea le eb) * eb
let ecd = (ec gt ed) * ec + (ec le ed) * ed
let worst = (eab gt ecd) * eab + (eab le ecd) * ecd
let settle = 100 * worst / vr
let settle2 = 100 * abs(q2a - q2f) / vr
let swing = p2f - n2f
let mismatch = 1000 * abs(sp - sn)
let level = 1000 * (sp + sn) / 2
echo "dac_settle_pct = $&settle"
echo "dac_cd2_settle_pct = $&settle2"
echo "dac_swing_v = $&swing"
echo "dac_share_residue_mv = $&mismatch"
echo "dac_share_level_mv = $&level"
rusage time
.endc
.end

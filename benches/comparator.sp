* comparator: decision time for 1 mV at mid-supply, both signs

.param period=195.3n
.param edge=200p
.param step=1m

* SUPPLY AND STROBE
vddd vddd 0 {vdd}
vstrobe strobe_src 0 pulse(0 {vdd} 20n {edge} {edge} 77n {period})
rstrobe strobe_src strobe 50

* INPUTS
* plus and minus 1 mV in turn, changing in the reset half; OTA2's outputs carry its integrating capacitors
vinp inp_src 0 pwl(0 {vdd/2 + step/2} 150n {vdd/2 + step/2} 150.2n {vdd/2 - step/2} 345.5n {vdd/2 - step/2}
+ 345.7n {vdd/2 + step/2} 540.8n {vdd/2 + step/2} 541n {vdd/2 - step/2})
vinn inn_src 0 pwl(0 {vdd/2 - step/2} 150n {vdd/2 - step/2} 150.2n {vdd/2 + step/2} 345.5n {vdd/2 + step/2}
+ 345.7n {vdd/2 - step/2} 540.8n {vdd/2 - step/2} 541n {vdd/2 + step/2})
rinp inp_src inp 50
rinn inn_src inn 50
cinp inp 0 2p
cinn inn 0 2p

xdut inp inn strobe q qb vddd 0 comparator

* LOADS
* the DAC gate logic behind each output
cq q 0 10f
cqb qb 0 10f

* FIGURES
* What each figure would miss:
*   comparator_decision_ns  an offset above 1 mV (it shows as an error instead), inputs below
*                           1 mV, and a common mode away from mid-supply
*   comparator_errors       an offset below 1 mV, and kickback into a source stiffer than OTA2's

.control
set num_threads=1
save vddd strobe q qb i(vddd)
tran 0.2n 781.2n
let npoints = length(time) / 4
echo "comparator_points_per_clock = $&npoints"

meas tran vd find v(vddd) at=10n
let vh = vd / 2

* decisions of clocks 1 (minus), 2 (plus) and 3 (minus)
meas tran s1 when v(strobe)=$&vh rise=1 td=200n
meas tran d1 when v(qb)=$&vh rise=1 td=200n
meas tran s2 when v(strobe)=$&vh rise=1 td=390n
meas tran d2 when v(q)=$&vh rise=1 td=390n
meas tran s3 when v(strobe)=$&vh rise=1 td=586n
meas tran d3 when v(qb)=$&vh rise=1 td=586n
meas tran q1 find v(q) at=380n
meas tran q2 find v(q) at=575n
meas tran q3 find v(q) at=770n
let t1 = (d1 - s1) * 1e9
let t2 = (d2 - s2) * 1e9
let t3 = (d3 - s3) * 1e9
let worst = (t1 gt t2) * t1 + (t1 le t2) * t2
let worst = (worst gt t3) * worst + (worst le t3) * t3
let errors = (q1 gt vh) + (q2 lt vh) + (q3 gt vh)
echo "comparator_decision_minus_ns = $&t1"
echo "comparator_decision_plus_ns = $&t2"
echo "comparator_decision_ns = $&worst"
echo "comparator_errors = $&errors"

meas tran iavg avg i(vddd) from=195.3n to=781.2n
let current = -iavg * 1e6
echo "comparator_current_ua = $&current"
rusage time
.endc
.end

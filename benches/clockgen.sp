* clockgen: phase edges, non-overlap and supply current, running and in power-down

.param period=195.3n
.param edge=200p

* SUPPLY AND INPUTS
vddd vddd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 {edge} {edge} {period/2 - edge} {period})
rclk clk_src clk 50
* enable rises in the high half of clock 1 and falls in the high half of clock 6
ven en_src 0 pwl(0 0 244n 0 244.2n {vdd} 1220n {vdd} 1220.2n 0)
ren en_src en 50

xdut clk en phi1 phi1b phi1e phi1eb phi2 phi2b phi2e phi2eb share shareb strobe vddd 0 clockgen

* LOADS
* switch gates of both stages, the DAC logic and the sampler booster
cphi1 phi1 0 1.5p
cphi1b phi1b 0 1p
cphi1e phi1e 0 0.5p
cphi1eb phi1eb 0 0.2p
cphi2 phi2 0 0.5p
cphi2b phi2b 0 0.5p
cphi2e phi2e 0 0.5p
cphi2eb phi2eb 0 0.2p
cshare share 0 0.2p
cshareb shareb 0 0.2p
cstrobe strobe 0 50f

.control
set num_threads=1
save clk phi1 phi1e phi2 phi2e share strobe phi1b i(vddd)
tran 0.4n 1757.7n
let npoints = length(time) / 9
echo "clockgen_points_per_clock = $&npoints"

meas tran vd find v(clk) at=50n
let vh = vd / 2
let vl = vd / 10

* EDGES OF CLOCK 4, NS AFTER ITS RISING CLOCK EDGE
meas tran t0 when v(clk)=$&vh rise=1 td=780n
meas tran p1e_r when v(phi1e)=$&vh rise=1 td=780n
meas tran sh_r when v(share)=$&vh rise=1 td=780n
meas tran sh_f when v(share)=$&vh fall=1 td=780n
meas tran p1_r when v(phi1)=$&vh rise=1 td=780n
meas tran st_r when v(strobe)=$&vh rise=1 td=780n
meas tran p1e_f when v(phi1e)=$&vh fall=1 td=780n
meas tran p1_f when v(phi1)=$&vh fall=1 td=780n
meas tran st_f when v(strobe)=$&vh fall=1 td=780n
meas tran p2e_r when v(phi2e)=$&vh rise=1 td=780n
meas tran p2_r when v(phi2)=$&vh rise=1 td=780n
meas tran p2e_f when v(phi2e)=$&vh fall=1 td=880n
meas tran p2_f when v(phi2)=$&vh fall=1 td=880n
let phi1e_rise_ns = (p1e_r - t0) * 1e9
let share_rise_ns = (sh_r - t0) * 1e9
let share_fall_ns = (sh_f - t0) * 1e9
let phi1_rise_ns = (p1_r - t0) * 1e9
let strobe_rise_ns = (st_r - t0) * 1e9
let phi1e_fall_ns = (p1e_f - t0) * 1e9
let phi1_fall_ns = (p1_f - t0) * 1e9
let strobe_fall_ns = (st_f - t0) * 1e9
let phi2e_rise_ns = (p2e_r - t0) * 1e9
let phi2_rise_ns = (p2_r - t0) * 1e9
let phi2e_fall_ns = (p2e_f - t0) * 1e9
let phi2_fall_ns = (p2_f - t0) * 1e9
echo "clockgen_phi1e_rise_ns = $&phi1e_rise_ns"
echo "clockgen_share_rise_ns = $&share_rise_ns"
echo "clockgen_share_fall_ns = $&share_fall_ns"
echo "clockgen_phi1_rise_ns = $&phi1_rise_ns"
echo "clockgen_strobe_rise_ns = $&strobe_rise_ns"
echo "clockgen_phi1e_fall_ns = $&phi1e_fall_ns"
echo "clockgen_phi1_fall_ns = $&phi1_fall_ns"
echo "clockgen_strobe_fall_ns = $&strobe_fall_ns"
echo "clockgen_phi2e_rise_ns = $&phi2e_rise_ns"
echo "clockgen_phi2_rise_ns = $&phi2_rise_ns"
echo "clockgen_phi2e_fall_ns = $&phi2e_fall_ns"
echo "clockgen_phi2_fall_ns = $&phi2_fall_ns"

* NON-OVERLAP, FROM THE FALLING LINE AT 10 % TO THE RISING LINE AT 10 %
* The share switch shorts the two sampled plates, so it must not overlap phi1.
meas tran g1a when v(phi1)=$&vl fall=1 td=780n
meas tran g1b when v(phi2e)=$&vl rise=1 td=780n
meas tran g2a when v(phi2)=$&vl fall=1 td=880n
meas tran g2b when v(phi1e)=$&vl rise=1 td=880n
meas tran g3a when v(share)=$&vl fall=1 td=780n
meas tran g3b when v(phi1)=$&vl rise=1 td=780n
let gap12 = (g1b - g1a) * 1e9
let gap21 = (g2b - g2a) * 1e9
let gapsh = (g3b - g3a) * 1e9
let gapa = (gap12 lt gap21) * gap12 + (gap12 ge gap21) * gap21
let gapmin = (gapa lt gapsh) * gapa + (gapa ge gapsh) * gapsh
echo "clockgen_gap_phi1_phi2e_ns = $&gap12"
echo "clockgen_gap_phi2_phi1e_ns = $&gap21"
echo "clockgen_gap_share_phi1_ns = $&gapsh"
echo "clockgen_nonoverlap_ns = $&gapmin"

* SHARE INSIDE PHASE 1
* The share pulse must start once phi1e has closed the bottom plates: from
* phi1e at 90 % to share at 10 %.
let v9 = vd * 0.9
meas tran s1a when v(phi1e)=$&v9 rise=1 td=780n
meas tran s1b when v(share)=$&vl rise=1 td=780n
let share_after_phi1e = (s1b - s1a) * 1e9
echo "clockgen_share_after_phi1e_ns = $&share_after_phi1e"

* EARLY-PHASE LEAD AT 50 %
let lead1 = (p1_f - p1e_f) * 1e9
let lead2 = (p2_f - p2e_f) * 1e9
let leadmin = (lead1 lt lead2) * lead1 + (lead1 ge lead2) * lead2
echo "clockgen_lead_phi1_ns = $&lead1"
echo "clockgen_lead_phi2_ns = $&lead2"
echo "clockgen_lead_ns = $&leadmin"

* FIRST PHASE 2 AFTER THE ENABLE IS FULL WIDTH
meas tran w2a when v(phi2e)=$&vh rise=1 td=200n
meas tran w2b when v(phi2e)=$&vh fall=1 td=200n
let first_phi2e = (w2b - w2a) * 1e9
echo "clockgen_first_phi2e_ns = $&first_phi2e"

* SUPPLY CURRENT, RUNNING (CLOCKS 4 AND 5) AND PARKED (CLOCKS 7 AND 8)
meas tran irun avg i(vddd) from=781.2n to=1171.8n
meas tran ipd avg i(vddd) from=1367.1n to=1757.7n
meas tran park1 max v(phi1) from=1367.1n to=1757.7n
meas tran park2 max v(phi2) from=1367.1n to=1757.7n
meas tran parks max v(share) from=1367.1n to=1757.7n
meas tran parkt max v(strobe) from=1367.1n to=1757.7n
meas tran parkb min v(phi1b) from=1367.1n to=1757.7n
let run_ua = -irun * 1e6
let pd_ua = -ipd * 1e6
let parkhigh = 1000 * ((park1 + park2 + parks + parkt) / 4 + (vd - parkb))
echo "clockgen_current_ua = $&run_ua"
echo "clockgen_pd_current_ua = $&pd_ua"
echo "clockgen_parked_mv = $&parkhigh"
rusage time
.endc
.end

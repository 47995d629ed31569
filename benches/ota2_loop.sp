OTA2 loop gain, phase margins and noise in the integration phase

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vcmo vcmo 0 {vdd/2}
vcmi vcmi 0 {0.4 - vdd/12}
vdac vdac 0 {vref}
ibias2 bias1 0 5u

* PHASE 2 HELD BY DC GATE LEVELS
vphi1 phi1 0 0
vphi1b phi1b 0 {vdd}
vphi2 phi2 0 {vdd}
vphi2b phi2b 0 0
vrst rst 0 0
vrstb rstb 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}

xdut inp inn outp outn vcmo phi1 phi1b phi2 phi2b rst rstb bias1 pd pdb vdda vssa ota2

* INTEGRATOR NETWORK IN PHASE 2
* Switches are their on-resistance: DAC and virtual-ground switches 300 ohm each.
rdacp dacp vdac 300
rdacn dacn 0 300
xcsp dacp botp cap_cmim w=25.82u l=25.82u
xcsn dacn botn cap_cmim w=25.82u l=25.82u
xcdp dacn botp cap_cmim w=14.83u l=14.83u
xcdn dacp botn cap_cmim w=14.83u l=14.83u
rvgp botp inpn 300
rvgn botn innn 300
xcip inpn fbn cap_cmim w=25.82u l=25.82u
xcip2 inpn fbn cap_cmim w=25.82u l=25.82u
xcin innn fbp cap_cmim w=25.82u l=25.82u
xcin2 innn fbp cap_cmim w=25.82u l=25.82u
* comparator input and wiring
clp fbp 0 50f
cln fbn 0 50f

* Noise reference: a 0 V source in series with the OTA input.
vns inpn inp dc 0
vnsn innn inn dc 0

* LOOP BREAK AT THE OUTPUTS
* Middlebrook double injection, differential: series sources and shunt currents at the OTA pins.
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* DC FEEDS
* The virtual grounds see the switched-capacitor resistance T/Cs to their bottom-plate level,
* noiseless because its kT/C is counted apart. The CMFB node is fed the steady state of the
* switched capacitors, VBN plus the output common-mode error, through 1 GH.
rfi1 inp vcmi 147k noisy=0
rfi2 inn vcmi 147k noisy=0
bcm cmref 0 v = v(xdut.vbn) + 0.5 * (v(outp) + v(outn)) - v(vcmo)
lcmc xdut.cmc cmref 1g
ccmc xdut.cmc 0 1e-18

.control
set num_threads=1
op
let ota_ua = -i(vdda) * 1e6
echo "supply_ua = $&ota_ua"
print v(xdut.fp) v(xdut.sp) v(xdut.tail) v(xdut.vbn) v(xdut.vbnc) v(xdut.vbpc) v(bias1) v(xdut.cmc)

* DIFFERENTIAL VOLTAGE INJECTION
alter vtp acmag = 0.5
alter vtn acmag = 0.5
alter vtn acphase = 180
ac dec 40 10 2g
let tv = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))
let adm = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac dc_gain_db find adm at = 10
echo "dc_gain_db = $&dc_gain_db"
let tvsave = tv

* DIFFERENTIAL CURRENT INJECTION
alter vtp acmag = 0
alter vtn acmag = 0
alter itp acmag = 0.5
alter itn acmag = 0.5
alter itn acphase = 180
ac dec 40 10 2g
let ix = i(vtn) - i(vtp)
let ti = (1 - ix) / ix
let tv = ac1.tvsave
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac unity_hz when tdb = 0
meas ac phase_deg find tph at = unity_hz
let unity_mhz = unity_hz / 1e6
let pm_deg = 180 + phase_deg
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm_deg"

* COMMON MODE: CLOSED, THEN WITH THE CMFB NODE HELD
alter itn acphase = 0
ac dec 40 10 2g
let zcl = (v(outp) + v(outn)) / 2
let zclsave = zcl
alter ccmc = 1
ac dec 40 10 2g
let zo = (v(outp) + v(outn)) / 2
let tcm = zo / ac3.zclsave - 1
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
meas ac cm_unity_hz when tcmdb = 0
meas ac cm_phase_deg find tcmph at = cm_unity_hz
let cm_pm_deg = 180 + cm_phase_deg
let cm_unity_mhz = cm_unity_hz / 1e6
echo "cm_unity_mhz = $&cm_unity_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
alter ccmc = 1e-18
alter itp acmag = 0
alter itn acmag = 0

* NOISE
* Input-referred noise of the OTA in its phase-2 network, an estimate from .noise.
alter vns acmag = 1
noise v(outp, outn) vns dec 20 78 20k
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end

OTA1 loop gain, phase margins and noise in both clock phases

.include $ROOT/spice/capacitors.spice

.param integrate = 1

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vssa vssa 0 0
vcmo vcmo 0 {vdd/2}
vcmi1 vcmi1 0 {vdd/4}
vcmi2 vcmi2 0 {vdd/4}
vref vref 0 {vref}
ibias1 bias1 0 10u

* CLOCK LEVELS
* integrate = 1 holds phase 2 (Cs1 on the virtual grounds), integrate = 0 holds phase 1.
vphi1 phi1 0 {vdd * (1 - integrate)}
vphi1b phi1b 0 {vdd * integrate}
vphi2 phi2 0 {vdd * integrate}
vphi2b phi2b 0 {vdd * (1 - integrate)}
vrst rst 0 0
vrstb rstb 0 {vdd}
vpd pd 0 0
vpdb pdb 0 {vdd}
vd d 0 {vdd}
vdb db 0 0
vshare share 0 0
vshareb shareb 0 {vdd}

xdut inp inn outp outn vcmo vcmi1 phi1 phi1b phi2 phi2b rst rstb bias1 pd pdb vdda vssa ota1

* STAGE 1 AS IN THE MODULATOR
* The P path enters at INN. The loop is broken between the OTA pins and fbp/fbn.
xdac d db phi1 phi2 phi2b share shareb vref top1p top1n dac2p dac2n vdda vssa dac
xcs1p bot1p top1p cs1_array
xcs1n bot1n top1n cs1_array
xswitches1 bot1p bot1n vg1p vg1n vcmi1 phi1 phi1b phi2 phi2b vdda vssa stage1_switches
xci1p vg1p fbp ci1_array
xci1n vg1n fbn ci1_array
rsampp top1p vcmo 1g
rsampn top1n vcmo 1g

* STAGE 2 INPUT
* Phase 1 loads OTA1 with Cs2, phase 2 leaves only the open switches.
xswitches2 fbp fbn top2p top2n bot2p bot2n vcmi2 vcmi2 vcmi2 phi1 phi1b phi1 phi1b phi2 phi2b phi2 phi2b
+ vdda vssa stage2_switches
xcs2p bot2p top2p cs2_array
xcs2n bot2n top2n cs2_array
xcd2p bot2p dac2p cd2_array
xcd2n bot2n dac2n cd2_array

* WIRE LOADS OF THE MODULATOR
cwl_top1p top1p 0 80f
cwl_top1n top1n 0 80f
cwl_bot1p bot1p 0 20f
cwl_bot1n bot1n 0 20f
cwl_vg1p vg1p 0 20f
cwl_vg1n vg1n 0 20f
cwl_o1p fbp 0 60f
cwl_o1n fbn 0 60f

* NOISE REFERENCE
* The holding capacitors are raised only for .noise. There the leakage of the off switches and
* the input pair's gate current would integrate on Ci1 without end, while in the clocked circuit
* a current into the virtual ground refers to the input as i / (Cs1 fs), a few picovolts.
vns vg1n inp dc 0
vnsn vg1p inn dc 0
cholp vg1p 0 1e-18
choln vg1n 0 1e-18

* LOOP BREAK AT THE OUTPUTS
* Middlebrook double injection: series sources and shunt currents at the OTA pins.
vtp fbp outp dc 0 ac 0
vtn fbn outn dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

* DC FEEDS
* The virtual grounds settle to the bottom-plate level through 1 TH, which is open at every
* frequency of interest and noiseless. The CMFB node is fed the steady state of the switched
* capacitors, VBN plus the output common-mode error, through 1 GH.
lfip vg1p vcmi1 1t
lfin vg1n vcmi1 1t
bcm cmref 0 v = v(xdut.vbn) + 0.5 * (v(outp) + v(outn)) - v(vcmo)
lcmc xdut.cmc cmref 1g
ccmc xdut.cmc 0 1e-18

* FIGURES
* What each figure would miss:
*   dc_gain_db     a device out of saturation that still leaves the gain; sat_margin_mv covers it
*   pm_deg         slewing and a slow gain-boost doublet, which only a transient shows
*   unity_mhz      slewing and the gain-boost doublet; ota1_step's error_pct covers settling
*   cm_pm_deg      a wrong output common-mode level; out_cm_phase1 and 2 are printed
*   sat_margin_mv  the bias devices, the CMFB switches and the reset switches
*   noise_uv       the wideband noise sampled at the end of phase 2, and leakage noise into
*                  the virtual grounds, held out on purpose (below)

.control
set num_threads=1
set pm_worst = 1e9
set unity_worst = 1e9
set cm_pm_worst = 1e9
set cm_unity_worst = 1e9
set sat_worst = 1e9
set sat_device = none

foreach phase 1 2
  if $phase = 1
    alterparam integrate = 0
  else
    alterparam integrate = 1
  end
  reset

  * OPERATING POINT
  op
  let ota_ua = -i(vdda) * 1e6
  let vout_cm = (v(outp) + v(outn)) / 2
  echo "supply_ua_phase$phase = $&ota_ua"
  echo "out_cm_phase$phase = $&vout_cm"

  * SATURATION MARGINS
  * Vds - Vdsat of every device of the signal path and the gain boost, from PSP's vsat.
  set field = .nsg13_lv_pmos[vsat]
  foreach device mtail minp minn mpcp mpcn mpsp mpsn mgtp mgtn mgrp mgrn mgfp mgfn
    let margin = 1000 * @n.xdut.x$device$field
    echo "saturation $device $&margin mV"
    let worst = $sat_worst
    if margin < worst
      set sat_worst = "$&margin"
      set sat_device = $device
    end
  end
  set field = .nsg13_lv_nmos[vsat]
  foreach device msbp msbn mscp mscn mncp mncn mgdp mgdn mgop mgon
    let margin = 1000 * @n.xdut.x$device$field
    echo "saturation $device $&margin mV"
    let worst = $sat_worst
    if margin < worst
      set sat_worst = "$&margin"
      set sat_device = $device
    end
  end

  * DIFFERENTIAL VOLTAGE INJECTION
  alter vtp acmag = 0.5
  alter vtn acmag = 0.5
  alter vtn acphase = 180
  ac dec 40 10 2g
  let tv = -(v(outp) - v(outn)) / (v(fbp) - v(fbn))
  let adm = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  meas ac gain_db find adm at = 10
  set dc_gain = "$&gain_db"
  set vplot = $curplot

  * DIFFERENTIAL CURRENT INJECTION
  alter vtp acmag = 0
  alter vtn acmag = 0
  alter itp acmag = 0.5
  alter itn acmag = 0.5
  alter itn acphase = 180
  ac dec 40 10 2g
  let ix = i(vtn) - i(vtp)
  let ti = (1 - ix) / ix
  let tv = {$vplot}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let unity_hz = 0
  meas ac unity_hz when tdb = 0 fall = 1
  meas ac phase_deg find tph at = unity_hz
  let unity_mhz = unity_hz / 1e6
  let pm_deg = 180 + phase_deg
  echo "unity_mhz_phase$phase = $&unity_mhz"
  echo "pm_deg_phase$phase = $&pm_deg"
  let worst = $pm_worst
  if pm_deg < worst
    set pm_worst = "$&pm_deg"
  end
  let worst = $unity_worst
  if unity_mhz < worst
    set unity_worst = "$&unity_mhz"
  end

  * COMMON MODE, CLOSED AND WITH THE CMFB NODE HELD
  alter itn acphase = 0
  ac dec 40 10 2g
  let zcl = (v(outp) + v(outn)) / 2
  set zplot = $curplot
  alter ccmc = 1
  ac dec 40 10 2g
  let zo = (v(outp) + v(outn)) / 2
  let tcm = zo / {$zplot}.zcl - 1
  let tcmdb = db(tcm)
  let tcmph = 180 / pi * cph(tcm)
  let cm_unity_hz = 0
  meas ac cm_unity_hz when tcmdb = 0 fall = 1
  meas ac cm_phase_deg find tcmph at = cm_unity_hz
  let cm_unity_mhz = cm_unity_hz / 1e6
  let cm_pm_deg = 180 + cm_phase_deg
  echo "cm_unity_mhz_phase$phase = $&cm_unity_mhz"
  echo "cm_pm_deg_phase$phase = $&cm_pm_deg"
  let worst = $cm_pm_worst
  if cm_pm_deg < worst
    set cm_pm_worst = "$&cm_pm_deg"
  end
  let worst = $cm_unity_worst
  if cm_unity_mhz < worst
    set cm_unity_worst = "$&cm_unity_mhz"
  end
  alter ccmc = 1e-18
  alter itp acmag = 0
  alter itn acmag = 0
end

* WORST PHASE
* Phase 2 carries the integration, so its gain and noise are the ones reported.
echo "dc_gain_db = $dc_gain"
echo "pm_deg = $pm_worst"
echo "unity_mhz = $unity_worst"
echo "cm_pm_deg = $cm_pm_worst"
echo "cm_unity_mhz = $cm_unity_worst"
echo "saturation margin smallest at $sat_device"
echo "sat_margin_mv = $sat_worst"

* NOISE
* Input-referred noise of the OTA in its phase-2 network, an estimate from .noise.
alter vns acmag = 1
alter cholp = 1
alter choln = 1
noise v(outp, outn) vns dec 20 78 20k
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end

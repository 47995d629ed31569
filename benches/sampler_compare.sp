* gate-and-bulk sampler against the gate-only sampler, same source and loads
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/capacitors.spice
.include $ROOT/benches/dac_pattern.spice

.param vwb=0.2 fin={27 * 5.12e6 / 128} period=195.3125n

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vref 0 {vref}
vwbpin vwb 0 {vdd - vwb}
vcmi vcmi 0 0.3
vgnd vgnd 0 0.3

* SOURCE, 50 OHM DIFFERENTIAL
vsp srcp 0 SIN(0.4 0.4 {fin} 0 0 0)
vsn srcn 0 SIN(0.4 -0.4 {fin} 0 0 0)
rsp srcp inp 25
rsn srcn inn 25

* CLOCK GENERATOR
vclk clk_s 0 PULSE(0 {vdd} 0 0.2n 0.2n {period / 2 - 0.2n} {period})
rclk clk_s clk 50
ven en 0 {vdd}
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

* BOTH SAMPLERS ON ONE SOURCE
xdut inp inn outp outn vwb phi1 vdda 0 sampler
xgo inp inn gooutp gooutn vwb phi1 vdda 0 sampler_gate_only

* STAGE-1 LOADS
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

xgocs1p gobotp gooutp cs1_array
xgocs1n gobotn gooutn cs1_array
xgoswitches1 gobotp gobotn vgnd vgnd vcmi phi1e phi1eb phi2e phi2eb vdda 0 stage1_switches
xgodac d db phi1 phi2 phi2b share shareb vref gooutp gooutn gotop2p gotop2n vdda 0 dac
xgocd2p 0 gotop2p cd2_array
xgocd2n 0 gotop2n cd2_array
cwl_gooutp gooutp 0 80f
cwl_gooutn gooutn 0 80f
cwl_gobotp gobotp 0 20f
cwl_gobotn gobotn 0 20f

cwl_d d 0 40f
cwl_db db 0 40f

.control
set num_threads=1
save v(outp) v(outn) v(botp) v(botn) v(gooutp) v(gooutn) v(gobotp) v(gobotn) v(phi1e) v(vdda)
tran 0.2n 26562.5n 0 1n
let tclk = 195.3125e-9
let clocks = 136
let points_per_clock = length(time) / clocks
echo "points_per_clock = $&points_per_clock"

* HELD SAMPLES
* Cs1 is read 0.5 ns after phi1e falls, once its bottom plate is open.
let first = 0
let half = v(vdda)[1] / 2
meas tran first when v(phi1e)=$&half fall=1 td=1.5625u
if first < 1e-9
  echo "phi1e edge did not measure"
  quit 1
end
let dv = v(outp) - v(botp) - v(outn) + v(botn)
let godv = v(gooutp) - v(gobotp) - v(gooutn) + v(gobotn)
let samples = vector(128)
let gosamples = vector(128)
let n = 0
while n < 128
  let t = first + 0.5e-9 + n * tclk
  let held = 1e9
  meas tran held find dv at=$&t
  let goheld = 1e9
  meas tran goheld find godv at=$&t
  if held > 1e8 | goheld > 1e8
    echo "held sample $&n did not measure"
    quit 1
  end
  let samples[n] = held
  let gosamples[n] = goheld
  let n = n + 1
end
setplot new
let held = tran1.samples
let goheld = tran1.gosamples
wrdata held.txt held
wrdata goheld.txt goheld
.endc
.end

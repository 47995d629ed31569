Tisma power-down current with the clock running, whole macro on transistors
.include $ROOT/spice/modulator.spice
.include $ROOT/benches/macro_sources.spice
.include $ROOT/benches/macro_clock.spice

* INPUTS AT FULL SCALE, PD HELD HIGH
vinp inp_s 0 0.6
rinp inp_s inp 50
vinn inn_s 0 0.2
rinn inn_s inn 50
vpd pd_s 0 {vdd}
rpd pd_s pd 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdda) i(vddd) v(clk) v(ready)
tran 0.5n 3.90625u 0 1n

* LAST 10 CLOCKS
meas tran idda avg i(vdda) from=1.953125u to=3.90625u
meas tran iddd avg i(vddd) from=1.953125u to=3.90625u
let idd_ua = -(idda + iddd) * 1e6
let idda_ua = -idda * 1e6
let iddd_ua = -iddd * 1e6
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

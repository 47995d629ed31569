Tisma power-down current with the clock running, whole macro on transistors
.include $ROOT/spice/modulator.spice
.include $ROOT/benches/macro_sources.spice
.include $ROOT/benches/macro_clock.spice

* INPUT AT +0.25 FS, A FEW CLOCKS AWAKE, THEN PD HIGH
* The macro runs from 100 ns to clock 8 before PD rises, so every latch holds a
* real state. Started in power-down, the SR latch of the comparator rests at its
* metastable point in the simulator and draws 40 uA that no real latch would.
vinp inp_s 0 0.5
rinp inp_s inp 50
vinn inn_s 0 0.3
rinn inn_s inn 50
vpd pd_s 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 1.6602u 0 1.6604u {vdd})
rpd pd_s pd 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdda) i(vddd) v(xdut.pda) v(xdut.d)
tran 0.5n 5.46875u 0 1n

* ANALOG POWER-DOWN WAS LOW WHILE AWAKE
meas tran pda_awake find v(xdut.pda) at=1.6u
echo "pda_awake_v = $&pda_awake"

* LAST 10 OF 28 CLOCKS
meas tran idda avg i(vdda) from=3.515625u to=5.46875u
meas tran iddd avg i(vddd) from=3.515625u to=5.46875u
let idd_ua = -(idda + iddd) * 1e6
let idda_ua = -idda * 1e6
let iddd_ua = -iddd * 1e6
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "idd_ua = $&idd_ua"
.endc
.end

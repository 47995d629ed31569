Tisma wake-up from power-down, whole macro on transistors
.include $ROOT/spice/modulator.spice
* Every source ramps up from 0 V over 20 ns, with PD high
.param ramp_from=0
.include $ROOT/benches/macro_sources.spice
.include $ROOT/benches/macro_clock.spice

* INPUT AT +0.25 FS, POWER-DOWN RELEASED AT 100 NS
* A perfectly symmetric input leaves the latches without an operating point at ss_cold, so the input sits at +0.25 FS, as in the modulator bench.
vinp inp_s 0 PWL(0 0 20n 0.5)
rinp inp_s inp 50
vinn inn_s 0 PWL(0 0 20n 0.3)
rinn inn_s inn 50
vpd pd_s 0 PWL(0 0 20n {vdd} 100n {vdd} 100.2n 0)
rpd pd_s pd 50

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ready) v(xdut.xcore.o1p) v(xdut.xcore.o1n) v(xdut.xcore.o2p) v(xdut.xcore.o2n)

* UNTIL HALF A CLOCK AFTER READY
* Nothing after READY is read. A 62-clock run at ss_cold stopped with a time
* step too small in the first clock after READY, once the loop ran.
tran 0.5n 11.03515625u 0 1n
wrdata wakeup.txt v(ready) v(xdut.xcore.o1p) v(xdut.xcore.o1n) v(xdut.xcore.o2p) v(xdut.xcore.o2n)
.endc
.end

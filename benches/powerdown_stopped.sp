Tisma power-down with the clock stopped as PD rises, whole macro on transistors
.include $ROOT/spice/modulator.spice
.include $ROOT/benches/macro_sources.spice

* CLOCK, EIGHT CYCLES THEN HELD LOW
* PD rises in the low half of the last cycle, so no rising CLK edge follows it.
vclk clk_s 0 PWL( 0 0 0.2000n {vdd} 97.6562n {vdd} 97.8563n 0 195.3125n 0 195.5125n {vdd} 292.9688n {vdd}
+ 293.1687n 0 390.6250n 0 390.8250n {vdd} 488.2812n {vdd} 488.4812n 0 585.9375n 0 586.1375n {vdd}
+ 683.5938n {vdd} 683.7938n 0 781.2500n 0 781.4500n {vdd} 878.9062n {vdd} 879.1063n 0 976.5625n 0
+ 976.7625n {vdd} 1074.2188n {vdd} 1074.4188n 0 1171.8750n 0 1172.0750n {vdd} 1269.5312n {vdd}
+ 1269.7313n 0 1367.1875n 0 1367.3875n {vdd} 1464.8438n {vdd} 1465.0438n 0 )
rclk clk_s clk 50

* INPUT AT +0.25 FS, PD LOW FOR SEVEN CLOCKS
* A perfectly symmetric input leaves the latches without an operating point at ss_cold, so the input sits at +0.25 FS, as in the modulator bench.
vinp inp_s 0 0.5
rinp inp_s inp 50
vinn inn_s 0 0.3
rinn inn_s inn 50
vpd pd_s 0 PWL(0 {vdd} 100n {vdd} 100.2n 0 1.4648u 0 1.465u {vdd})
rpd pd_s pd 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdda) i(vddd) v(xdut.pda) v(clk)
tran 0.5n 4u 0 2n

* ANALOG POWER-DOWN WAS LOW BEFORE PD ROSE
meas tran pda_before find v(xdut.pda) at=1.4u
meas tran idda avg i(vdda) from=3u to=4u
meas tran iddd avg i(vddd) from=3u to=4u
let idd_ua = -(idda + iddd) * 1e6
echo "pda_before_v = $&pda_before"
echo "idd_ua = $&idd_ua"
.endc
.end

Tisma power-down with the clock stopped as PD rises, whole macro on transistors
.include $ROOT/spice/modulator.spice
* Every source ramps up from 0 V over 20 ns, with PD high
.param ramp_from=0
.include $ROOT/benches/macro_sources.spice

* CLOCK, EIGHT CYCLES THEN HELD
* In the first case PD rises as the last cycle falls and CLK stays low. In the
* second PD rises 50 ns into phase 1 of the last cycle and CLK stays high.
.param tstop=1464.8438n tpd=1.4648u
vclk clk_s 0 PWL( 0 0 0.2000n {vdd} 97.6562n {vdd} 97.8563n 0 195.3125n 0 195.5125n {vdd} 292.9688n {vdd}
+ 293.1687n 0 390.6250n 0 390.8250n {vdd} 488.2812n {vdd} 488.4812n 0 585.9375n 0 586.1375n {vdd}
+ 683.5938n {vdd} 683.7938n 0 781.2500n 0 781.4500n {vdd} 878.9062n {vdd} 879.1063n 0 976.5625n 0
+ 976.7625n {vdd} 1074.2188n {vdd} 1074.4188n 0 1171.8750n 0 1172.0750n {vdd} 1269.5312n {vdd}
+ 1269.7313n 0 1367.1875n 0 1367.3875n {vdd} {tstop} {vdd} {tstop + 0.2n} 0 )
rclk clk_s clk 50

* INPUT AT +0.25 FS, PD LOW FOR SEVEN CLOCKS
* A perfectly symmetric input leaves the latches without an operating point at ss_cold, so the input sits at +0.25 FS, as in the modulator bench.
vinp inp_s 0 PWL(0 0 20n 0.5)
rinp inp_s inp 50
vinn inn_s 0 PWL(0 0 20n 0.3)
rinn inn_s inn 50
vpd pd_s 0 PWL(0 0 20n {vdd} 100n {vdd} 100.2n 0 {tpd} 0 {tpd + 0.2n} {vdd})
rpd pd_s pd 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdda) i(vddd) v(xdut.pda) v(clk) v(xdut.xcore.phi1) v(pd)
set worst = 0
foreach tpd 1.4648u 1.4176u
  set case = at_clk_fall
  let t = $tpd
  if t < 1.44e-6
    set case = in_phase1
    alterparam tstop=10u
    alterparam tpd=$tpd
    reset
  end
  tran 0.5n 4u 0 2n

  * ANALOG POWER-DOWN WAS LOW BEFORE PD ROSE, PHI1 AS PD ROSE
  let pda_before = 1e9
  let phi1_at_pd = 1e9
  let idda = 1e9
  let iddd = 1e9
  meas tran pda_before find v(xdut.pda) at=1.4u
  meas tran phi1_at_pd find v(xdut.xcore.phi1) at=$tpd
  let pd_rise = 0
  meas tran pd_rise when v(pd)=0.5 rise=1 td=1u
  meas tran idda avg i(vdda) from=3u to=4u
  meas tran iddd avg i(vddd) from=3u to=4u
  if pda_before > 1e8 | phi1_at_pd > 1e8 | pd_rise < 1e-6 | idda > 1e8 | iddd > 1e8
    echo "power-down case $case did not measure"
    quit 1
  end
  let idd = -(idda + iddd) * 1e6
  let t_ns = pd_rise * 1e9
  echo "pd_ns_$case = $&t_ns"
  echo "pda_before_v_$case = $&pda_before"
  echo "phi1_at_pd_v_$case = $&phi1_at_pd"
  echo "idd_ua_$case = $&idd"
  let last = $worst
  if idd > last
    set worst = "$&idd"
  end
end
echo "idd_ua = $worst"
.endc
.end

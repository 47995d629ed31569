Tisma power-down current with the clock running, whole macro on transistors
.include $ROOT/spice/modulator.spice
* Every source ramps up from 0 V over 20 ns, with PD high
.param ramp_from=0
.include $ROOT/benches/macro_sources.spice
.include $ROOT/benches/macro_clock.spice

* INPUT AT +0.25 FS, A FEW CLOCKS AWAKE, THEN PD HIGH
* The macro runs from 100 ns to clock 8 before PD rises, so every latch holds a
* real state. Started in power-down, the SR latch of the comparator rests at its
* metastable point in the simulator and draws 40 uA that no real latch would.
vinp inp_s 0 PWL(0 0 20n 0.5)
rinp inp_s inp 50
vinn inn_s 0 PWL(0 0 20n 0.3)
rinn inn_s inn 50
* The first case raises PD as CLK falls, 2 to 4 ns before phi1 falls, and the second 50 ns into phi1.
.param tpd=1.6602u
vpd pd_s 0 PWL(0 0 20n {vdd} 100n {vdd} 100.2n 0 {tpd} 0 {tpd + 0.2n} {vdd})
rpd pd_s pd 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdda) i(vddd) v(xdut.pda) v(xdut.d) v(xdut.xcore.phi1) v(pd)
set worst = 0
foreach tpd 1.6602u 1.6125u
  set case = at_clk_fall
  let t = $tpd
  if t < 1.64e-6
    set case = in_phase1
    alterparam tpd=$tpd
    reset
  end
  tran 0.5n 5.46875u 0 1n

  * ANALOG POWER-DOWN WAS LOW WHILE AWAKE, PHI1 AS PD ROSE
  let pda_awake = 1e9
  let phi1_at_pd = 1e9
  meas tran pda_awake find v(xdut.pda) at=1.6u
  meas tran phi1_at_pd find v(xdut.xcore.phi1) at=$tpd
  let pd_rise = 0
  meas tran pd_rise when v(pd)=0.5 rise=1 td=1u
  let idda = 1e9
  let iddd = 1e9
  meas tran idda avg i(vdda) from=3.515625u to=5.46875u
  meas tran iddd avg i(vddd) from=3.515625u to=5.46875u
  if pda_awake > 1e8 | phi1_at_pd > 1e8 | pd_rise < 1e-6 | idda > 1e8 | iddd > 1e8
    echo "power-down case $case did not measure"
    quit 1
  end

  * LAST 10 OF 28 CLOCKS
  let idd = -(idda + iddd) * 1e6
  let idda_ua = -idda * 1e6
  let iddd_ua = -iddd * 1e6
  let t_ns = pd_rise * 1e9
  echo "pd_ns_$case = $&t_ns"
  echo "pda_awake_v_$case = $&pda_awake"
  echo "phi1_at_pd_v_$case = $&phi1_at_pd"
  echo "idda_ua_$case = $&idda_ua"
  echo "iddd_ua_$case = $&iddd_ua"
  echo "idd_ua_$case = $&idd"
  let last = $worst
  if idd > last
    set worst = "$&idd"
  end
end
echo "idd_ua = $worst"
.endc
.end

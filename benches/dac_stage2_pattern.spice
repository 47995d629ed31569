* DAC testbench decisions, written by benches/dac_stage2_pattern.tcl; do not edit
* Seed 0xACE1, 24 clocks, bits 100011110011010101000100.
vd d_src 0 PWL( 0 {vdd} 177.3125n {vdd} 177.4125n 0 763.2500n 0 763.3500n {vdd} 1544.5000n {vdd} 1544.6000n 0
+ 1935.1250n 0 1935.2250n {vdd} 2325.7500n {vdd} 2325.8500n 0 2521.0625n 0 2521.1625n {vdd} 2716.3750n {vdd}
+ 2716.4750n 0 2911.6875n 0 2911.7875n {vdd} 3107.0000n {vdd} 3107.1000n 0 3302.3125n 0 3302.4125n {vdd}
+ 3497.6250n {vdd} 3497.7250n 0 4083.5625n 0 4083.6625n {vdd} 4278.8750n {vdd} 4278.9750n 0 )
vdb db_src 0 PWL( 0 0 177.3125n 0 177.4125n {vdd} 763.2500n {vdd} 763.3500n 0 1544.5000n 0 1544.6000n {vdd}
+ 1935.1250n {vdd} 1935.2250n 0 2325.7500n 0 2325.8500n {vdd} 2521.0625n {vdd} 2521.1625n 0 2716.3750n 0
+ 2716.4750n {vdd} 2911.6875n {vdd} 2911.7875n 0 3107.0000n 0 3107.1000n {vdd} 3302.3125n {vdd} 3302.4125n 0
+ 3497.6250n 0 3497.7250n {vdd} 4083.5625n {vdd} 4083.6625n 0 4278.8750n 0 4278.9750n {vdd} )

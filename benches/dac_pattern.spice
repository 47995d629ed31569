* DAC decision pattern, written by benches/dac_pattern.tcl; do not edit
* Seed 0xACE1, 136 clocks, 67 ones.
vd d 0 PWL( 0 0 227.3125n 0 227.4125n {vdd} 422.6250n {vdd} 422.7250n 0 1399.1875n 0 1399.2875n {vdd}
+ 1594.5000n {vdd} 1594.6000n 0 1789.8125n 0 1789.9125n {vdd} 1985.1250n {vdd} 1985.2250n 0 2571.0625n 0
+ 2571.1625n {vdd} 2961.6875n {vdd} 2961.7875n 0 3157.0000n 0 3157.1000n {vdd} 3547.6250n {vdd} 3547.7250n 0
+ 3742.9375n 0 3743.0375n {vdd} 4328.8750n {vdd} 4328.9750n 0 5110.1250n 0 5110.2250n {vdd} 5305.4375n {vdd}
+ 5305.5375n 0 5500.7500n 0 5500.8500n {vdd} 5891.3750n {vdd} 5891.4750n 0 6282.0000n 0 6282.1000n {vdd}
+ 6477.3125n {vdd} 6477.4125n 0 6867.9375n 0 6868.0375n {vdd} 7844.5000n {vdd} 7844.6000n 0 8235.1250n 0
+ 8235.2250n {vdd} 8821.0625n {vdd} 8821.1625n 0 9016.3750n 0 9016.4750n {vdd} 9211.6875n {vdd} 9211.7875n 0
+ 9602.3125n 0 9602.4125n {vdd} 10188.2500n {vdd} 10188.3500n 0 10383.5625n 0 10383.6625n {vdd} 11164.8125n {vdd}
+ 11164.9125n 0 11360.1250n 0 11360.2250n {vdd} 11555.4375n {vdd} 11555.5375n 0 11946.0625n 0 11946.1625n {vdd}
+ 12141.3750n {vdd} 12141.4750n 0 12532.0000n 0 12532.1000n {vdd} 12727.3125n {vdd} 12727.4125n 0 13117.9375n 0
+ 13118.0375n {vdd} 13313.2500n {vdd} 13313.3500n 0 13899.1875n 0 13899.2875n {vdd} 14289.8125n {vdd}
+ 14289.9125n 0 14680.4375n 0 14680.5375n {vdd} 15266.3750n {vdd} 15266.4750n 0 15461.6875n 0 15461.7875n {vdd}
+ 15657.0000n {vdd} 15657.1000n 0 16047.6250n 0 16047.7250n {vdd} 16242.9375n {vdd} 16243.0375n 0 16438.2500n 0
+ 16438.3500n {vdd} 16828.8750n {vdd} 16828.9750n 0 17024.1875n 0 17024.2875n {vdd} 17610.1250n {vdd}
+ 17610.2250n 0 18196.0625n 0 18196.1625n {vdd} 18586.6875n {vdd} 18586.7875n 0 18782.0000n 0 18782.1000n {vdd}
+ 19367.9375n {vdd} 19368.0375n 0 19758.5625n 0 19758.6625n {vdd} 19953.8750n {vdd} 19953.9750n 0 20344.5000n 0
+ 20344.6000n {vdd} 20539.8125n {vdd} 20539.9125n 0 20930.4375n 0 20930.5375n {vdd} 21321.0625n {vdd}
+ 21321.1625n 0 21516.3750n 0 21516.4750n {vdd} 21711.6875n {vdd} 21711.7875n 0 21907.0000n 0 21907.1000n {vdd}
+ 22102.3125n {vdd} 22102.4125n 0 22297.6250n 0 22297.7250n {vdd} 22688.2500n {vdd} 22688.3500n 0 22883.5625n 0
+ 22883.6625n {vdd} 23078.8750n {vdd} 23078.9750n 0 23664.8125n 0 23664.9125n {vdd} 24055.4375n {vdd}
+ 24055.5375n 0 24446.0625n 0 24446.1625n {vdd} 24836.6875n {vdd} 24836.7875n 0 25032.0000n 0 25032.1000n {vdd}
+ 25422.6250n {vdd} 25422.7250n 0 26008.5625n 0 26008.6625n {vdd} 26203.8750n {vdd} 26203.9750n 0 )
vdb db 0 PWL( 0 {vdd} 227.3125n {vdd} 227.4125n 0 422.6250n 0 422.7250n {vdd} 1399.1875n {vdd} 1399.2875n 0
+ 1594.5000n 0 1594.6000n {vdd} 1789.8125n {vdd} 1789.9125n 0 1985.1250n 0 1985.2250n {vdd} 2571.0625n {vdd}
+ 2571.1625n 0 2961.6875n 0 2961.7875n {vdd} 3157.0000n {vdd} 3157.1000n 0 3547.6250n 0 3547.7250n {vdd}
+ 3742.9375n {vdd} 3743.0375n 0 4328.8750n 0 4328.9750n {vdd} 5110.1250n {vdd} 5110.2250n 0 5305.4375n 0
+ 5305.5375n {vdd} 5500.7500n {vdd} 5500.8500n 0 5891.3750n 0 5891.4750n {vdd} 6282.0000n {vdd} 6282.1000n 0
+ 6477.3125n 0 6477.4125n {vdd} 6867.9375n {vdd} 6868.0375n 0 7844.5000n 0 7844.6000n {vdd} 8235.1250n {vdd}
+ 8235.2250n 0 8821.0625n 0 8821.1625n {vdd} 9016.3750n {vdd} 9016.4750n 0 9211.6875n 0 9211.7875n {vdd}
+ 9602.3125n {vdd} 9602.4125n 0 10188.2500n 0 10188.3500n {vdd} 10383.5625n {vdd} 10383.6625n 0 11164.8125n 0
+ 11164.9125n {vdd} 11360.1250n {vdd} 11360.2250n 0 11555.4375n 0 11555.5375n {vdd} 11946.0625n {vdd}
+ 11946.1625n 0 12141.3750n 0 12141.4750n {vdd} 12532.0000n {vdd} 12532.1000n 0 12727.3125n 0 12727.4125n {vdd}
+ 13117.9375n {vdd} 13118.0375n 0 13313.2500n 0 13313.3500n {vdd} 13899.1875n {vdd} 13899.2875n 0 14289.8125n 0
+ 14289.9125n {vdd} 14680.4375n {vdd} 14680.5375n 0 15266.3750n 0 15266.4750n {vdd} 15461.6875n {vdd}
+ 15461.7875n 0 15657.0000n 0 15657.1000n {vdd} 16047.6250n {vdd} 16047.7250n 0 16242.9375n 0 16243.0375n {vdd}
+ 16438.2500n {vdd} 16438.3500n 0 16828.8750n 0 16828.9750n {vdd} 17024.1875n {vdd} 17024.2875n 0 17610.1250n 0
+ 17610.2250n {vdd} 18196.0625n {vdd} 18196.1625n 0 18586.6875n 0 18586.7875n {vdd} 18782.0000n {vdd}
+ 18782.1000n 0 19367.9375n 0 19368.0375n {vdd} 19758.5625n {vdd} 19758.6625n 0 19953.8750n 0 19953.9750n {vdd}
+ 20344.5000n {vdd} 20344.6000n 0 20539.8125n 0 20539.9125n {vdd} 20930.4375n {vdd} 20930.5375n 0 21321.0625n 0
+ 21321.1625n {vdd} 21516.3750n {vdd} 21516.4750n 0 21711.6875n 0 21711.7875n {vdd} 21907.0000n {vdd}
+ 21907.1000n 0 22102.3125n 0 22102.4125n {vdd} 22297.6250n {vdd} 22297.7250n 0 22688.2500n 0 22688.3500n {vdd}
+ 22883.5625n {vdd} 22883.6625n 0 23078.8750n 0 23078.9750n {vdd} 23664.8125n {vdd} 23664.9125n 0 24055.4375n 0
+ 24055.5375n {vdd} 24446.0625n {vdd} 24446.1625n 0 24836.6875n 0 24836.7875n {vdd} 25032.0000n {vdd}
+ 25032.1000n 0 25422.6250n 0 25422.7250n {vdd} 26008.5625n {vdd} 26008.6625n 0 26203.8750n 0 26203.9750n {vdd} )

* CLOCK, 5.12 MHZ
vclk clk_s 0 PULSE(0 {vdd} 0 0.2n 0.2n 97.45625n 195.3125n)
rclk clk_s clk 50

* gate-and-bulk sampler, coherent SFDR and terminal stress
.include $ROOT/spice/sampler.spice

.param vwb=0.2 fin={27 * 5.12e6 / 128}

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vref vref 0 {vref}
vwbpin vwb 0 {vdd - vwb}
vcmi vcmi 0 0.3
vgnd vgnd 0 0.3

* SOURCE, 50 OHM DIFFERENTIAL
vsp srcp 0 SIN(0.4 0.4 {fin} 0 0 0)
vsn srcn 0 SIN(0.4 -0.4 {fin} 0 0 0)
rsp srcp inp 25
rsn srcn inn 25

* PHASES
vphi1e phi1e_s 0 PULSE(0 {vdd} 2n 0.1n 0.1n 90.9000n 195.3125n)
rphi1e phi1e_s phi1e 50
vphi1eb phi1eb_s 0 PULSE({vdd} 0 2n 0.1n 0.1n 90.9000n 195.3125n)
rphi1eb phi1eb_s phi1eb 50
vphi1 phi1_s 0 PULSE(0 {vdd} 2n 0.1n 0.1n 92.9000n 195.3125n)
rphi1 phi1_s phi1 50
vphi1b phi1b_s 0 PULSE({vdd} 0 2n 0.1n 0.1n 92.9000n 195.3125n)
rphi1b phi1b_s phi1b 50
vphi2e phi2e_s 0 PULSE(0 {vdd} 100n 0.1n 0.1n 88.9000n 195.3125n)
rphi2e phi2e_s phi2e 50
vshare share_s 0 PULSE(0 {vdd} 192.5n 0.1n 0.1n 3.1000n 195.3125n)
rshare share_s share 50
vshareb shareb_s 0 PULSE({vdd} 0 192.5n 0.1n 0.1n 3.1000n 195.3125n)
rshareb shareb_s shareb 50

* DAC GATES, FIXED LFSR PATTERN
vdhbp dhbp 0 PWL( 0 {vdd} 100.000n {vdd} 100.100n 0 191.000n 0 191.100n {vdd} 295.312n {vdd} 295.413n 0
+ 386.312n 0 386.413n {vdd} 685.938n {vdd} 686.038n 0 776.938n 0 777.038n {vdd} 881.250n {vdd} 881.350n 0
+ 972.250n 0 972.350n {vdd} 1662.500n {vdd} 1662.600n 0 1753.500n 0 1753.600n {vdd} 1857.812n {vdd} 1857.912n 0
+ 1948.812n 0 1948.912n {vdd} 2248.438n {vdd} 2248.537n 0 2339.438n 0 2339.537n {vdd} 2834.375n {vdd}
+ 2834.475n 0 2925.375n 0 2925.475n {vdd} 3225.000n {vdd} 3225.100n 0 3316.000n 0 3316.100n {vdd} 3420.312n {vdd}
+ 3420.412n 0 3511.312n 0 3511.412n {vdd} 3615.625n {vdd} 3615.725n 0 3706.625n 0 3706.725n {vdd} 4006.250n {vdd}
+ 4006.350n 0 4097.250n 0 4097.350n {vdd} 4201.562n {vdd} 4201.663n 0 4292.562n 0 4292.663n {vdd} 4396.875n {vdd}
+ 4396.975n 0 4487.875n 0 4487.975n {vdd} 4982.812n {vdd} 4982.913n 0 5073.812n 0 5073.913n {vdd} 5178.125n {vdd}
+ 5178.225n 0 5269.125n 0 5269.225n {vdd} 5764.062n {vdd} 5764.163n 0 5855.062n 0 5855.163n {vdd} 6154.688n {vdd}
+ 6154.788n 0 6245.688n 0 6245.788n {vdd} 6545.312n {vdd} 6545.413n 0 6636.312n 0 6636.413n {vdd} 6935.938n {vdd}
+ 6936.038n 0 7026.938n 0 7027.038n {vdd} 7131.250n {vdd} 7131.350n 0 7222.250n 0 7222.350n {vdd} 7326.562n {vdd}
+ 7326.663n 0 7417.562n 0 7417.663n {vdd} 7521.875n {vdd} 7521.975n 0 7612.875n 0 7612.975n {vdd} 7717.188n {vdd}
+ 7717.288n 0 7808.188n 0 7808.288n {vdd} 7912.500n {vdd} 7912.600n 0 8003.500n 0 8003.600n {vdd} 8107.812n {vdd}
+ 8107.913n 0 8198.812n 0 8198.913n {vdd} 9475.000n {vdd} 9475.100n 0 9566.000n 0 9566.100n {vdd} 10646.875n {vdd}
+ 10646.975n 0 10737.875n 0 10737.975n {vdd} 10842.188n {vdd} 10842.288n 0 10933.188n 0 10933.288n {vdd}
+ 11818.750n {vdd} 11818.850n 0 11909.750n 0 11909.850n {vdd} 12209.375n {vdd} 12209.475n 0 12300.375n 0
+ 12300.475n {vdd} 12990.625n {vdd} 12990.725n 0 13081.625n 0 13081.725n {vdd} 13185.938n {vdd} 13186.038n 0
+ 13276.938n 0 13277.038n {vdd} 13381.250n {vdd} 13381.350n 0 13472.250n 0 13472.350n {vdd} 13576.562n {vdd}
+ 13576.663n 0 13667.562n 0 13667.663n {vdd} 14162.500n {vdd} 14162.600n 0 14253.500n 0 14253.600n {vdd}
+ 14943.750n {vdd} 14943.850n 0 15034.750n 0 15034.850n {vdd} 15334.375n {vdd} 15334.475n 0 15425.375n 0
+ 15425.475n {vdd} 15529.688n {vdd} 15529.788n 0 15620.688n 0 15620.788n {vdd} 16115.625n {vdd} 16115.725n 0
+ 16206.625n 0 16206.725n {vdd} 16310.938n {vdd} 16311.038n 0 16401.938n 0 16402.037n {vdd} 16506.250n {vdd}
+ 16506.350n 0 16597.250n 0 16597.350n {vdd} 16896.875n {vdd} 16896.975n 0 16987.875n 0 16987.975n {vdd}
+ 17287.500n {vdd} 17287.600n 0 17378.500n 0 17378.600n {vdd} 17873.438n {vdd} 17873.537n 0 17964.438n 0
+ 17964.537n {vdd} 18068.750n {vdd} 18068.850n 0 18159.750n 0 18159.850n {vdd} 18264.062n {vdd} 18264.162n 0
+ 18355.062n 0 18355.162n {vdd} 18459.375n {vdd} 18459.475n 0 18550.375n 0 18550.475n {vdd} 18654.688n {vdd}
+ 18654.787n 0 18745.688n 0 18745.787n {vdd} 19045.312n {vdd} 19045.412n 0 19136.312n 0 19136.412n {vdd}
+ 20021.875n {vdd} 20021.975n 0 20112.875n 0 20112.975n {vdd} 20217.188n {vdd} 20217.287n 0 20308.188n 0
+ 20308.287n {vdd} 20412.500n {vdd} 20412.600n 0 20503.500n 0 20503.600n {vdd} 21193.750n {vdd} 21193.850n 0
+ 21284.750n 0 21284.850n {vdd} 21779.688n {vdd} 21779.787n 0 21870.688n 0 21870.787n {vdd} 22365.625n {vdd}
+ 22365.725n 0 22456.625n 0 22456.725n {vdd} 22560.938n {vdd} 22561.037n 0 22651.938n 0 22652.037n {vdd}
+ 22951.562n {vdd} 22951.662n 0 23042.562n 0 23042.662n {vdd} 23146.875n {vdd} 23146.975n 0 23237.875n 0
+ 23237.975n {vdd} 23537.500n {vdd} 23537.600n 0 23628.500n 0 23628.600n {vdd} 23928.125n {vdd} 23928.225n 0
+ 24019.125n 0 24019.225n {vdd} 24123.438n {vdd} 24123.537n 0 24214.438n 0 24214.537n {vdd} 24514.062n {vdd}
+ 24514.162n 0 24605.062n 0 24605.162n {vdd} 24709.375n {vdd} 24709.475n 0 24800.375n 0 24800.475n {vdd}
+ 24904.688n {vdd} 24904.787n 0 24995.688n 0 24995.787n {vdd} 25100.000n {vdd} 25100.100n 0 25191.000n 0
+ 25191.100n {vdd} 25490.625n {vdd} 25490.725n 0 25581.625n 0 25581.725n {vdd} 25685.938n {vdd} 25686.037n 0
+ 25776.938n 0 25777.037n {vdd} 26467.188n {vdd} 26467.287n 0 26558.188n 0 26558.287n {vdd})
vdlp dlp 0 PWL( 0 0 490.625n 0 490.725n {vdd} 581.625n {vdd} 581.725n 0 1076.562n 0 1076.662n {vdd} 1167.562n {vdd}
+ 1167.662n 0 1271.875n 0 1271.975n {vdd} 1362.875n {vdd} 1362.975n 0 1467.188n 0 1467.287n {vdd} 1558.188n {vdd}
+ 1558.287n 0 2053.125n 0 2053.225n {vdd} 2144.125n {vdd} 2144.225n 0 2443.750n 0 2443.850n {vdd} 2534.750n {vdd}
+ 2534.850n 0 2639.062n 0 2639.162n {vdd} 2730.062n {vdd} 2730.162n 0 3029.688n 0 3029.787n {vdd} 3120.688n {vdd}
+ 3120.787n 0 3810.938n 0 3811.037n {vdd} 3901.938n {vdd} 3902.037n 0 4592.188n 0 4592.288n {vdd} 4683.188n {vdd}
+ 4683.288n 0 4787.500n 0 4787.600n {vdd} 4878.500n {vdd} 4878.600n 0 5373.438n 0 5373.538n {vdd} 5464.438n {vdd}
+ 5464.538n 0 5568.750n 0 5568.850n {vdd} 5659.750n {vdd} 5659.850n 0 5959.375n 0 5959.475n {vdd} 6050.375n {vdd}
+ 6050.475n 0 6350.000n 0 6350.100n {vdd} 6441.000n {vdd} 6441.100n 0 6740.625n 0 6740.725n {vdd} 6831.625n {vdd}
+ 6831.725n 0 8303.125n 0 8303.225n {vdd} 8394.125n {vdd} 8394.225n 0 8498.438n 0 8498.538n {vdd} 8589.438n {vdd}
+ 8589.538n 0 8693.750n 0 8693.850n {vdd} 8784.750n {vdd} 8784.850n 0 8889.062n 0 8889.163n {vdd} 8980.062n {vdd}
+ 8980.163n 0 9084.375n 0 9084.475n {vdd} 9175.375n {vdd} 9175.475n 0 9279.688n 0 9279.788n {vdd} 9370.688n {vdd}
+ 9370.788n 0 9670.312n 0 9670.413n {vdd} 9761.312n {vdd} 9761.413n 0 9865.625n 0 9865.725n {vdd} 9956.625n {vdd}
+ 9956.725n 0 10060.938n 0 10061.038n {vdd} 10151.938n {vdd} 10152.038n 0 10256.250n 0 10256.350n {vdd}
+ 10347.250n {vdd} 10347.350n 0 10451.562n 0 10451.663n {vdd} 10542.562n {vdd} 10542.663n 0 11037.500n 0
+ 11037.600n {vdd} 11128.500n {vdd} 11128.600n 0 11232.812n 0 11232.913n {vdd} 11323.812n {vdd} 11323.913n 0
+ 11428.125n 0 11428.225n {vdd} 11519.125n {vdd} 11519.225n 0 11623.438n 0 11623.538n {vdd} 11714.438n {vdd}
+ 11714.538n 0 12014.062n 0 12014.163n {vdd} 12105.062n {vdd} 12105.163n 0 12404.688n 0 12404.788n {vdd}
+ 12495.688n {vdd} 12495.788n 0 12600.000n 0 12600.100n {vdd} 12691.000n {vdd} 12691.100n 0 12795.312n 0
+ 12795.413n {vdd} 12886.312n {vdd} 12886.413n 0 13771.875n 0 13771.975n {vdd} 13862.875n {vdd} 13862.975n 0
+ 13967.188n 0 13967.288n {vdd} 14058.188n {vdd} 14058.288n 0 14357.812n 0 14357.913n {vdd} 14448.812n {vdd}
+ 14448.913n 0 14553.125n 0 14553.225n {vdd} 14644.125n {vdd} 14644.225n 0 14748.438n 0 14748.538n {vdd}
+ 14839.438n {vdd} 14839.538n 0 15139.062n 0 15139.163n {vdd} 15230.062n {vdd} 15230.163n 0 15725.000n 0
+ 15725.100n {vdd} 15816.000n {vdd} 15816.100n 0 15920.312n 0 15920.413n {vdd} 16011.312n {vdd} 16011.413n 0
+ 16701.562n 0 16701.662n {vdd} 16792.562n {vdd} 16792.662n 0 17092.188n 0 17092.287n {vdd} 17183.188n {vdd}
+ 17183.287n 0 17482.812n 0 17482.912n {vdd} 17573.812n {vdd} 17573.912n 0 17678.125n 0 17678.225n {vdd}
+ 17769.125n {vdd} 17769.225n 0 18850.000n 0 18850.100n {vdd} 18941.000n {vdd} 18941.100n 0 19240.625n 0
+ 19240.725n {vdd} 19331.625n {vdd} 19331.725n 0 19435.938n 0 19436.037n {vdd} 19526.938n {vdd} 19527.037n 0
+ 19631.250n 0 19631.350n {vdd} 19722.250n {vdd} 19722.350n 0 19826.562n 0 19826.662n {vdd} 19917.562n {vdd}
+ 19917.662n 0 20607.812n 0 20607.912n {vdd} 20698.812n {vdd} 20698.912n 0 20803.125n 0 20803.225n {vdd}
+ 20894.125n {vdd} 20894.225n 0 20998.438n 0 20998.537n {vdd} 21089.438n {vdd} 21089.537n 0 21389.062n 0
+ 21389.162n {vdd} 21480.062n {vdd} 21480.162n 0 21584.375n 0 21584.475n {vdd} 21675.375n {vdd} 21675.475n 0
+ 21975.000n 0 21975.100n {vdd} 22066.000n {vdd} 22066.100n 0 22170.312n 0 22170.412n {vdd} 22261.312n {vdd}
+ 22261.412n 0 22756.250n 0 22756.350n {vdd} 22847.250n {vdd} 22847.350n 0 23342.188n 0 23342.287n {vdd}
+ 23433.188n {vdd} 23433.287n 0 23732.812n 0 23732.912n {vdd} 23823.812n {vdd} 23823.912n 0 24318.750n 0
+ 24318.850n {vdd} 24409.750n {vdd} 24409.850n 0 25295.312n 0 25295.412n {vdd} 25386.312n {vdd} 25386.412n 0
+ 25881.250n 0 25881.350n {vdd} 25972.250n {vdd} 25972.350n 0 26076.562n 0 26076.662n {vdd} 26167.562n {vdd}
+ 26167.662n 0 26271.875n 0 26271.975n {vdd} 26362.875n {vdd} 26362.975n 0)
vdhbn dhbn 0 PWL( 0 {vdd} 490.625n {vdd} 490.725n 0 581.625n 0 581.725n {vdd} 1076.562n {vdd} 1076.662n 0
+ 1167.562n 0 1167.662n {vdd} 1271.875n {vdd} 1271.975n 0 1362.875n 0 1362.975n {vdd} 1467.188n {vdd}
+ 1467.287n 0 1558.188n 0 1558.287n {vdd} 2053.125n {vdd} 2053.225n 0 2144.125n 0 2144.225n {vdd} 2443.750n {vdd}
+ 2443.850n 0 2534.750n 0 2534.850n {vdd} 2639.062n {vdd} 2639.162n 0 2730.062n 0 2730.162n {vdd} 3029.688n {vdd}
+ 3029.787n 0 3120.688n 0 3120.787n {vdd} 3810.938n {vdd} 3811.037n 0 3901.938n 0 3902.037n {vdd} 4592.188n {vdd}
+ 4592.288n 0 4683.188n 0 4683.288n {vdd} 4787.500n {vdd} 4787.600n 0 4878.500n 0 4878.600n {vdd} 5373.438n {vdd}
+ 5373.538n 0 5464.438n 0 5464.538n {vdd} 5568.750n {vdd} 5568.850n 0 5659.750n 0 5659.850n {vdd} 5959.375n {vdd}
+ 5959.475n 0 6050.375n 0 6050.475n {vdd} 6350.000n {vdd} 6350.100n 0 6441.000n 0 6441.100n {vdd} 6740.625n {vdd}
+ 6740.725n 0 6831.625n 0 6831.725n {vdd} 8303.125n {vdd} 8303.225n 0 8394.125n 0 8394.225n {vdd} 8498.438n {vdd}
+ 8498.538n 0 8589.438n 0 8589.538n {vdd} 8693.750n {vdd} 8693.850n 0 8784.750n 0 8784.850n {vdd} 8889.062n {vdd}
+ 8889.163n 0 8980.062n 0 8980.163n {vdd} 9084.375n {vdd} 9084.475n 0 9175.375n 0 9175.475n {vdd} 9279.688n {vdd}
+ 9279.788n 0 9370.688n 0 9370.788n {vdd} 9670.312n {vdd} 9670.413n 0 9761.312n 0 9761.413n {vdd} 9865.625n {vdd}
+ 9865.725n 0 9956.625n 0 9956.725n {vdd} 10060.938n {vdd} 10061.038n 0 10151.938n 0 10152.038n {vdd}
+ 10256.250n {vdd} 10256.350n 0 10347.250n 0 10347.350n {vdd} 10451.562n {vdd} 10451.663n 0 10542.562n 0
+ 10542.663n {vdd} 11037.500n {vdd} 11037.600n 0 11128.500n 0 11128.600n {vdd} 11232.812n {vdd} 11232.913n 0
+ 11323.812n 0 11323.913n {vdd} 11428.125n {vdd} 11428.225n 0 11519.125n 0 11519.225n {vdd} 11623.438n {vdd}
+ 11623.538n 0 11714.438n 0 11714.538n {vdd} 12014.062n {vdd} 12014.163n 0 12105.062n 0 12105.163n {vdd}
+ 12404.688n {vdd} 12404.788n 0 12495.688n 0 12495.788n {vdd} 12600.000n {vdd} 12600.100n 0 12691.000n 0
+ 12691.100n {vdd} 12795.312n {vdd} 12795.413n 0 12886.312n 0 12886.413n {vdd} 13771.875n {vdd} 13771.975n 0
+ 13862.875n 0 13862.975n {vdd} 13967.188n {vdd} 13967.288n 0 14058.188n 0 14058.288n {vdd} 14357.812n {vdd}
+ 14357.913n 0 14448.812n 0 14448.913n {vdd} 14553.125n {vdd} 14553.225n 0 14644.125n 0 14644.225n {vdd}
+ 14748.438n {vdd} 14748.538n 0 14839.438n 0 14839.538n {vdd} 15139.062n {vdd} 15139.163n 0 15230.062n 0
+ 15230.163n {vdd} 15725.000n {vdd} 15725.100n 0 15816.000n 0 15816.100n {vdd} 15920.312n {vdd} 15920.413n 0
+ 16011.312n 0 16011.413n {vdd} 16701.562n {vdd} 16701.662n 0 16792.562n 0 16792.662n {vdd} 17092.188n {vdd}
+ 17092.287n 0 17183.188n 0 17183.287n {vdd} 17482.812n {vdd} 17482.912n 0 17573.812n 0 17573.912n {vdd}
+ 17678.125n {vdd} 17678.225n 0 17769.125n 0 17769.225n {vdd} 18850.000n {vdd} 18850.100n 0 18941.000n 0
+ 18941.100n {vdd} 19240.625n {vdd} 19240.725n 0 19331.625n 0 19331.725n {vdd} 19435.938n {vdd} 19436.037n 0
+ 19526.938n 0 19527.037n {vdd} 19631.250n {vdd} 19631.350n 0 19722.250n 0 19722.350n {vdd} 19826.562n {vdd}
+ 19826.662n 0 19917.562n 0 19917.662n {vdd} 20607.812n {vdd} 20607.912n 0 20698.812n 0 20698.912n {vdd}
+ 20803.125n {vdd} 20803.225n 0 20894.125n 0 20894.225n {vdd} 20998.438n {vdd} 20998.537n 0 21089.438n 0
+ 21089.537n {vdd} 21389.062n {vdd} 21389.162n 0 21480.062n 0 21480.162n {vdd} 21584.375n {vdd} 21584.475n 0
+ 21675.375n 0 21675.475n {vdd} 21975.000n {vdd} 21975.100n 0 22066.000n 0 22066.100n {vdd} 22170.312n {vdd}
+ 22170.412n 0 22261.312n 0 22261.412n {vdd} 22756.250n {vdd} 22756.350n 0 22847.250n 0 22847.350n {vdd}
+ 23342.188n {vdd} 23342.287n 0 23433.188n 0 23433.287n {vdd} 23732.812n {vdd} 23732.912n 0 23823.812n 0
+ 23823.912n {vdd} 24318.750n {vdd} 24318.850n 0 24409.750n 0 24409.850n {vdd} 25295.312n {vdd} 25295.412n 0
+ 25386.312n 0 25386.412n {vdd} 25881.250n {vdd} 25881.350n 0 25972.250n 0 25972.350n {vdd} 26076.562n {vdd}
+ 26076.662n 0 26167.562n 0 26167.662n {vdd} 26271.875n {vdd} 26271.975n 0 26362.875n 0 26362.975n {vdd})
vdln dln 0 PWL( 0 0 100.000n 0 100.100n {vdd} 191.000n {vdd} 191.100n 0 295.312n 0 295.413n {vdd} 386.312n {vdd}
+ 386.413n 0 685.938n 0 686.038n {vdd} 776.938n {vdd} 777.038n 0 881.250n 0 881.350n {vdd} 972.250n {vdd}
+ 972.350n 0 1662.500n 0 1662.600n {vdd} 1753.500n {vdd} 1753.600n 0 1857.812n 0 1857.912n {vdd} 1948.812n {vdd}
+ 1948.912n 0 2248.438n 0 2248.537n {vdd} 2339.438n {vdd} 2339.537n 0 2834.375n 0 2834.475n {vdd} 2925.375n {vdd}
+ 2925.475n 0 3225.000n 0 3225.100n {vdd} 3316.000n {vdd} 3316.100n 0 3420.312n 0 3420.412n {vdd} 3511.312n {vdd}
+ 3511.412n 0 3615.625n 0 3615.725n {vdd} 3706.625n {vdd} 3706.725n 0 4006.250n 0 4006.350n {vdd} 4097.250n {vdd}
+ 4097.350n 0 4201.562n 0 4201.663n {vdd} 4292.562n {vdd} 4292.663n 0 4396.875n 0 4396.975n {vdd} 4487.875n {vdd}
+ 4487.975n 0 4982.812n 0 4982.913n {vdd} 5073.812n {vdd} 5073.913n 0 5178.125n 0 5178.225n {vdd} 5269.125n {vdd}
+ 5269.225n 0 5764.062n 0 5764.163n {vdd} 5855.062n {vdd} 5855.163n 0 6154.688n 0 6154.788n {vdd} 6245.688n {vdd}
+ 6245.788n 0 6545.312n 0 6545.413n {vdd} 6636.312n {vdd} 6636.413n 0 6935.938n 0 6936.038n {vdd} 7026.938n {vdd}
+ 7027.038n 0 7131.250n 0 7131.350n {vdd} 7222.250n {vdd} 7222.350n 0 7326.562n 0 7326.663n {vdd} 7417.562n {vdd}
+ 7417.663n 0 7521.875n 0 7521.975n {vdd} 7612.875n {vdd} 7612.975n 0 7717.188n 0 7717.288n {vdd} 7808.188n {vdd}
+ 7808.288n 0 7912.500n 0 7912.600n {vdd} 8003.500n {vdd} 8003.600n 0 8107.812n 0 8107.913n {vdd} 8198.812n {vdd}
+ 8198.913n 0 9475.000n 0 9475.100n {vdd} 9566.000n {vdd} 9566.100n 0 10646.875n 0 10646.975n {vdd} 10737.875n {vdd}
+ 10737.975n 0 10842.188n 0 10842.288n {vdd} 10933.188n {vdd} 10933.288n 0 11818.750n 0 11818.850n {vdd}
+ 11909.750n {vdd} 11909.850n 0 12209.375n 0 12209.475n {vdd} 12300.375n {vdd} 12300.475n 0 12990.625n 0
+ 12990.725n {vdd} 13081.625n {vdd} 13081.725n 0 13185.938n 0 13186.038n {vdd} 13276.938n {vdd} 13277.038n 0
+ 13381.250n 0 13381.350n {vdd} 13472.250n {vdd} 13472.350n 0 13576.562n 0 13576.663n {vdd} 13667.562n {vdd}
+ 13667.663n 0 14162.500n 0 14162.600n {vdd} 14253.500n {vdd} 14253.600n 0 14943.750n 0 14943.850n {vdd}
+ 15034.750n {vdd} 15034.850n 0 15334.375n 0 15334.475n {vdd} 15425.375n {vdd} 15425.475n 0 15529.688n 0
+ 15529.788n {vdd} 15620.688n {vdd} 15620.788n 0 16115.625n 0 16115.725n {vdd} 16206.625n {vdd} 16206.725n 0
+ 16310.938n 0 16311.038n {vdd} 16401.938n {vdd} 16402.037n 0 16506.250n 0 16506.350n {vdd} 16597.250n {vdd}
+ 16597.350n 0 16896.875n 0 16896.975n {vdd} 16987.875n {vdd} 16987.975n 0 17287.500n 0 17287.600n {vdd}
+ 17378.500n {vdd} 17378.600n 0 17873.438n 0 17873.537n {vdd} 17964.438n {vdd} 17964.537n 0 18068.750n 0
+ 18068.850n {vdd} 18159.750n {vdd} 18159.850n 0 18264.062n 0 18264.162n {vdd} 18355.062n {vdd} 18355.162n 0
+ 18459.375n 0 18459.475n {vdd} 18550.375n {vdd} 18550.475n 0 18654.688n 0 18654.787n {vdd} 18745.688n {vdd}
+ 18745.787n 0 19045.312n 0 19045.412n {vdd} 19136.312n {vdd} 19136.412n 0 20021.875n 0 20021.975n {vdd}
+ 20112.875n {vdd} 20112.975n 0 20217.188n 0 20217.287n {vdd} 20308.188n {vdd} 20308.287n 0 20412.500n 0
+ 20412.600n {vdd} 20503.500n {vdd} 20503.600n 0 21193.750n 0 21193.850n {vdd} 21284.750n {vdd} 21284.850n 0
+ 21779.688n 0 21779.787n {vdd} 21870.688n {vdd} 21870.787n 0 22365.625n 0 22365.725n {vdd} 22456.625n {vdd}
+ 22456.725n 0 22560.938n 0 22561.037n {vdd} 22651.938n {vdd} 22652.037n 0 22951.562n 0 22951.662n {vdd}
+ 23042.562n {vdd} 23042.662n 0 23146.875n 0 23146.975n {vdd} 23237.875n {vdd} 23237.975n 0 23537.500n 0
+ 23537.600n {vdd} 23628.500n {vdd} 23628.600n 0 23928.125n 0 23928.225n {vdd} 24019.125n {vdd} 24019.225n 0
+ 24123.438n 0 24123.537n {vdd} 24214.438n {vdd} 24214.537n 0 24514.062n 0 24514.162n {vdd} 24605.062n {vdd}
+ 24605.162n 0 24709.375n 0 24709.475n {vdd} 24800.375n {vdd} 24800.475n 0 24904.688n 0 24904.787n {vdd}
+ 24995.688n {vdd} 24995.787n 0 25100.000n 0 25100.100n {vdd} 25191.000n {vdd} 25191.100n 0 25490.625n 0
+ 25490.725n {vdd} 25581.625n {vdd} 25581.725n 0 25685.938n 0 25686.037n {vdd} 25776.938n {vdd} 25777.037n 0
+ 26467.188n 0 26467.287n {vdd} 26558.188n {vdd} 26558.287n 0)

* SAMPLER
xdut inp inn outp outn vwb phi1 phi1b phi1e phi1eb vdda 0 sampler

* STAGE-1 SAMPLING CAPACITORS AND THEIR SWITCHES
xcsp outp botp cap_cmim w=51.6e-6 l=51.6e-6
xcsn outn botn cap_cmim w=51.6e-6 l=51.6e-6
xbpp botp phi1e vcmi 0 sg13_lv_nmos w=20u l=0.13u ng=2
xbpn botn phi1e vcmi 0 sg13_lv_nmos w=20u l=0.13u ng=2
xvgp botp phi2e vgnd 0 sg13_lv_nmos w=20u l=0.13u ng=2
xvgn botn phi2e vgnd 0 sg13_lv_nmos w=20u l=0.13u ng=2
xdhp outp dhbp vref vdda sg13_lv_pmos w=16u l=0.13u ng=2
xdlp outp dlp 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xdhn outn dhbn vref vdda sg13_lv_pmos w=16u l=0.13u ng=2
xdln outn dln 0 0 sg13_lv_nmos w=8u l=0.13u ng=2
xshn outp share outn 0 sg13_lv_nmos w=8u l=0.13u ng=2
xshp outp shareb outn vdda sg13_lv_pmos w=16u l=0.13u ng=2

.control
set num_threads=1
save v(outp) v(xdut.gp) v(inp) v(xdut.wp) v(xdut.xcore.yp) v(xdut.xcore.hgp) v(xdut.ap) v(xdut.xcore.hp)
+ v(phi1) v(vdda) v(xdut.bp) v(xdut.xcore.hbp) v(phi1eb) v(xdut.kb) v(xdut.xcore.hcp) v(phi1e) v(xdut.xcore.hmp)
+ v(outn) v(xdut.gn) v(inn) v(xdut.wn) v(xdut.xcore.yn) v(xdut.xcore.hgn) v(xdut.an) v(xdut.xcore.hn)
+ v(xdut.bn) v(xdut.xcore.hbn) v(xdut.xcore.hcn) v(xdut.xcore.hmn) v(xdut.xboost.d1) v(xdut.xboost.d2)
+ v(xdut.xboost.o1) v(xdut.xboost.db) v(xdut.xboost.d) v(xdut.xboost.m4g) v(xdut.xboost.r1) v(xdut.xboost.kda)
+ v(xdut.xboost.kdm) v(xdut.xboost.ke) v(xdut.xboost.kea) v(xdut.xboost.kem) v(xdut.xboost.kd) v(xdut.xboost.kdb)
+ v(xdut.xboost.keb) v(xdut.xboost.k) v(xdut.xboost.xp) v(vwb) v(xdut.xboost.qp) v(xdut.xboost.qip) v(xdut.xboost.qbp)
+ v(xdut.xboost.xn) v(xdut.xboost.qn) v(xdut.xboost.qin) v(xdut.xboost.qbn) v(botp) v(botn)
tran 0.2n 26562.5000n 0 1n
let tclk = 1.9531250e-07
let clocks = 136
let points_per_clock = length(time) / clocks
echo "points_per_clock = $&points_per_clock"

* HELD SAMPLES
* Cs1 is read just after its bottom plate opens.
let dv = v(outp) - v(botp) - v(outn) + v(botn)
let samples = vector(128)
let n = 0
while n < 128
  let t = (n + 8) * tclk + 93.3e-9
  let held = 1e9
  meas tran held find dv at=$&t
  if held > 1e8
    echo "held sample $&n did not measure"
    quit 1
  end
  let samples[n] = held
  let n = n + 1
end

* STRESS WAVEFORMS
* The first two clocks charge the booster from zero and are left out.
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(outp) v(xdut.gp) v(inp) v(xdut.wp) v(xdut.xcore.yp) v(xdut.xcore.hgp) v(xdut.ap) v(xdut.xcore.hp) v(phi1) v(vdda) v(xdut.bp) v(xdut.xcore.hbp) v(phi1eb) v(xdut.kb) v(xdut.xcore.hcp) v(phi1e) v(xdut.xcore.hmp) v(outn) v(xdut.gn) v(inn) v(xdut.wn) v(xdut.xcore.yn) v(xdut.xcore.hgn) v(xdut.an) v(xdut.xcore.hn) v(xdut.bn) v(xdut.xcore.hbn) v(xdut.xcore.hcn) v(xdut.xcore.hmn) v(xdut.xboost.d1) v(xdut.xboost.d2) v(xdut.xboost.o1) v(xdut.xboost.db) v(xdut.xboost.d) v(xdut.xboost.m4g) v(xdut.xboost.r1) v(xdut.xboost.kda) v(xdut.xboost.kdm) v(xdut.xboost.ke) v(xdut.xboost.kea) v(xdut.xboost.kem) v(xdut.xboost.kd) v(xdut.xboost.kdb) v(xdut.xboost.keb) v(xdut.xboost.k) v(xdut.xboost.xp) v(vwb) v(xdut.xboost.qp) v(xdut.xboost.qip) v(xdut.xboost.qbp) v(xdut.xboost.xn) v(xdut.xboost.qn) v(xdut.xboost.qin) v(xdut.xboost.qbn)
setplot new
let held = tran1.samples
unset wr_vecnames
wrdata held.txt held
.endc
.end

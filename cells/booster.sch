v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=AP}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=AN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=GP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=GN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=WP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=WN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=BP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=BN}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=KB}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=VWB}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=PHI1}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=HR}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=PB}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=D}
C {iopin.sym} -400 -130 0 0 {name=p17 lab=SB}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=VDDA}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MD1P l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=D1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {slow inverters set the return time} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MD1N l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=D1}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PHI1}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CD1 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l9 lab=D1}
C {lab_pin.sym} 600 30 0 0 {name=l10 lab=VSSA}
T {0.2 pF: the boost waits about 30 ns for G to settle at VWB} 540 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MD2P l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=D2}
C {lab_pin.sym} 880 0 0 0 {name=l12 lab=D1}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 920 0 0 1 {name=l14 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MD2N l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=D2}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=D1}
C {lab_pin.sym} 1220 30 0 1 {name=l17 lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l18 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CD2 model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=D2}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MO1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l21 lab=O1}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=PHI1}
C {lab_pin.sym} 1820 -30 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l24 lab=VDDA}
T {NOR} 1740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MO2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 1 {name=l25 lab=DB}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=D2}
C {lab_pin.sym} 2120 -30 0 1 {name=l27 lab=O1}
C {lab_pin.sym} 2120 0 0 1 {name=l28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MO1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=DB}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=PHI1}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MO2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l33 lab=DB}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 320 330 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 320 300 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MO3P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 330 0 1 {name=l37 lab=D}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=DB}
C {lab_pin.sym} 620 270 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MO3N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l41 lab=D}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=DB}
C {lab_pin.sym} 920 330 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 920 300 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MR1P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l45 lab=M4G}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=SB}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=VDDA}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDDA}
T {NAND, with the SB device at the rail so that M4G's rise cannot couple into SB through its channel} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MR2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l49 lab=M4G}
C {lab_pin.sym} 1480 300 0 0 {name=l50 lab=D}
C {lab_pin.sym} 1520 270 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1520 300 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MR1N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l53 lab=R1}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=SB}
C {lab_pin.sym} 1820 330 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 1820 300 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MR2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l57 lab=M4G}
C {lab_pin.sym} 2080 300 0 0 {name=l58 lab=D}
C {lab_pin.sym} 2120 330 0 1 {name=l59 lab=R1}
C {lab_pin.sym} 2120 300 0 1 {name=l60 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MKA1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l61 lab=KDA}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=KE}
C {lab_pin.sym} 20 570 0 1 {name=l63 lab=KDM}
C {lab_pin.sym} 20 600 0 1 {name=l64 lab=VDDA}
T {NOR non-overlap pair, feedback PMOS next to the output so the inner node never floats at VDDA} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MKA2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 630 0 1 {name=l65 lab=KDM}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=D}
C {lab_pin.sym} 320 570 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 320 600 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MKA1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l69 lab=KDA}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=D}
C {lab_pin.sym} 620 630 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 620 600 0 1 {name=l72 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MKA2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l73 lab=KDA}
C {lab_pin.sym} 880 600 0 0 {name=l74 lab=KE}
C {lab_pin.sym} 920 630 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 920 600 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MKB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l77 lab=KEA}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=KD}
C {lab_pin.sym} 1220 570 0 1 {name=l79 lab=KEM}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MKB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l81 lab=KEM}
C {lab_pin.sym} 1480 600 0 0 {name=l82 lab=DB}
C {lab_pin.sym} 1520 570 0 1 {name=l83 lab=VDDA}
C {lab_pin.sym} 1520 600 0 1 {name=l84 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MKB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=l85 lab=KEA}
C {lab_pin.sym} 1780 600 0 0 {name=l86 lab=DB}
C {lab_pin.sym} 1820 630 0 1 {name=l87 lab=VSSA}
C {lab_pin.sym} 1820 600 0 1 {name=l88 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=MKB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 1 {name=l89 lab=KEA}
C {lab_pin.sym} 2080 600 0 0 {name=l90 lab=KD}
C {lab_pin.sym} 2120 630 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 2120 600 0 1 {name=l92 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MKC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l93 lab=KDB}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=KDA}
C {lab_pin.sym} 20 870 0 1 {name=l95 lab=VDDA}
C {lab_pin.sym} 20 900 0 1 {name=l96 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MKC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l97 lab=KDB}
C {lab_pin.sym} 280 900 0 0 {name=l98 lab=KDA}
C {lab_pin.sym} 320 930 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 320 900 0 1 {name=l100 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MKC2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 930 0 1 {name=l101 lab=KD}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=KDB}
C {lab_pin.sym} 620 870 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 620 900 0 1 {name=l104 lab=VDDA}
T {weak pull-up: K and KB rise over a few ns and the pump pair tracks, also from uncharged caps} 540 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MKC2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l105 lab=KD}
C {lab_pin.sym} 880 900 0 0 {name=l106 lab=KDB}
C {lab_pin.sym} 920 930 0 1 {name=l107 lab=VSSA}
C {lab_pin.sym} 920 900 0 1 {name=l108 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MKD1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l109 lab=KEB}
C {lab_pin.sym} 1180 900 0 0 {name=l110 lab=KEA}
C {lab_pin.sym} 1220 870 0 1 {name=l111 lab=VDDA}
C {lab_pin.sym} 1220 900 0 1 {name=l112 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MKD1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l113 lab=KEB}
C {lab_pin.sym} 1480 900 0 0 {name=l114 lab=KEA}
C {lab_pin.sym} 1520 930 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 1520 900 0 1 {name=l116 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MKD2P l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 930 0 1 {name=l117 lab=KE}
C {lab_pin.sym} 1780 900 0 0 {name=l118 lab=KEB}
C {lab_pin.sym} 1820 870 0 1 {name=l119 lab=VDDA}
C {lab_pin.sym} 1820 900 0 1 {name=l120 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MKD2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l121 lab=KE}
C {lab_pin.sym} 2080 900 0 0 {name=l122 lab=KEB}
C {lab_pin.sym} 2120 930 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 2120 900 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CK model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 0 {name=l125 lab=K}
C {lab_pin.sym} 0 1230 0 0 {name=l126 lab=KE}
T {K rides on KE, high while D is high} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 1200 0 0 {name=CKB model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l127 lab=KB}
C {lab_pin.sym} 300 1230 0 0 {name=l128 lab=KD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MK1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 580 1200 0 0 {name=l130 lab=KB}
C {lab_pin.sym} 620 1230 0 1 {name=l131 lab=K}
C {lab_pin.sym} 620 1200 0 1 {name=l132 lab=VDDA}
T {isolated p-well at VDDA} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MK2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1170 0 1 {name=l133 lab=VDDA}
C {lab_pin.sym} 880 1200 0 0 {name=l134 lab=K}
C {lab_pin.sym} 920 1230 0 1 {name=l135 lab=KB}
C {lab_pin.sym} 920 1200 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPRP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l137 lab=XP}
C {lab_pin.sym} 1180 1200 0 0 {name=l138 lab=S}
C {lab_pin.sym} 1220 1170 0 1 {name=l139 lab=VWB}
C {lab_pin.sym} 1220 1200 0 1 {name=l140 lab=VDDA}
T {parks G at VWB, weak so the reset current through C_gate barely lifts A} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPHP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1230 0 1 {name=l141 lab=XP}
C {lab_pin.sym} 1480 1200 0 0 {name=l142 lab=D}
C {lab_pin.sym} 1520 1170 0 1 {name=l143 lab=VWB}
C {lab_pin.sym} 1520 1200 0 1 {name=l144 lab=VDDA}
T {holds X hard through the boost so G stays under VDDA} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPCP l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l145 lab=GP}
C {lab_pin.sym} 1780 1200 0 0 {name=l146 lab=VSSA}
C {lab_pin.sym} 1820 1170 0 1 {name=l147 lab=XP}
C {lab_pin.sym} 1820 1200 0 1 {name=l148 lab=XP}
T {cascode, well at X; no n+ on G} 1740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l149 lab=XP}
C {lab_pin.sym} 2080 1200 0 0 {name=l150 lab=S}
C {lab_pin.sym} 2120 1230 0 1 {name=l151 lab=VSSA}
C {lab_pin.sym} 2120 1200 0 1 {name=l152 lab=VSSA}
T {clamps X in track} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MWRP l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l153 lab=WP}
C {lab_pin.sym} -20 1500 0 0 {name=l154 lab=S2}
C {lab_pin.sym} 20 1470 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} 20 1500 0 1 {name=l156 lab=VDDA}
T {slow: W returns after G and kicks G less through the M1 gate-well capacitance} -60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MBRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l157 lab=BP}
C {lab_pin.sym} 280 1500 0 0 {name=l158 lab=S2}
C {lab_pin.sym} 320 1470 0 1 {name=l159 lab=VWB}
C {lab_pin.sym} 320 1500 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MQPP l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l161 lab=VDDA}
C {lab_pin.sym} 580 1500 0 0 {name=l162 lab=K}
C {lab_pin.sym} 620 1530 0 1 {name=l163 lab=QP}
C {lab_pin.sym} 620 1500 0 1 {name=l164 lab=VDDA}
T {isolated p-well at VDDA} 540 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=M4P l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1530 0 1 {name=l165 lab=AP}
C {lab_pin.sym} 880 1500 0 0 {name=l166 lab=M4G}
C {lab_pin.sym} 920 1470 0 1 {name=l167 lab=QP}
C {lab_pin.sym} 920 1500 0 1 {name=l168 lab=QP}
T {well at Q; returns A to VDDA, then boosts it} 840 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1500 0 0 {name=CbP0 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1470 0 0 {name=l169 lab=QP}
C {lab_pin.sym} 1200 1530 0 0 {name=l170 lab=QBP}
T {Cb 2 x 3.75 pF: lifts A by 0.6 VDDA} 1140 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1500 0 0 {name=CbP1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1470 0 0 {name=l171 lab=QP}
C {lab_pin.sym} 1500 1530 0 0 {name=l172 lab=QBP}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1500 0 0 {name=MQIPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1530 0 1 {name=l173 lab=QIP}
C {lab_pin.sym} 1780 1500 0 0 {name=l174 lab=QD}
C {lab_pin.sym} 1820 1470 0 1 {name=l175 lab=VDDA}
C {lab_pin.sym} 1820 1500 0 1 {name=l176 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MQIPN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l177 lab=QIP}
C {lab_pin.sym} 2080 1500 0 0 {name=l178 lab=QD}
C {lab_pin.sym} 2120 1530 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 2120 1500 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MQBPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l181 lab=QBP}
C {lab_pin.sym} -20 1800 0 0 {name=l182 lab=QIP}
C {lab_pin.sym} 20 1770 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 20 1800 0 1 {name=l184 lab=VDDA}
T {weak: a slow boost keeps G near VWB} -60 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MQBPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l185 lab=QBP}
C {lab_pin.sym} 280 1800 0 0 {name=l186 lab=QIP}
C {lab_pin.sym} 320 1830 0 1 {name=l187 lab=VSSA}
C {lab_pin.sym} 320 1800 0 1 {name=l188 lab=VSSA}
C {capa.sym} 600 1800 0 0 {name=Cwl_qp m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 600 1770 0 0 {name=l189 lab=QP}
C {lab_pin.sym} 600 1830 0 0 {name=l190 lab=VSSA}
C {capa.sym} 900 1800 0 0 {name=Cwl_qbp m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 1770 0 0 {name=l191 lab=QBP}
C {lab_pin.sym} 900 1830 0 0 {name=l192 lab=VSSA}
C {capa.sym} 1200 1800 0 0 {name=Cwl_xp m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 1770 0 0 {name=l193 lab=XP}
C {lab_pin.sym} 1200 1830 0 0 {name=l194 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPRN l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1830 0 1 {name=l195 lab=XN}
C {lab_pin.sym} 1480 1800 0 0 {name=l196 lab=S}
C {lab_pin.sym} 1520 1770 0 1 {name=l197 lab=VWB}
C {lab_pin.sym} 1520 1800 0 1 {name=l198 lab=VDDA}
T {parks G at VWB, weak so the reset current through C_gate barely lifts A} 1440 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MPHN l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1830 0 1 {name=l199 lab=XN}
C {lab_pin.sym} 1780 1800 0 0 {name=l200 lab=D}
C {lab_pin.sym} 1820 1770 0 1 {name=l201 lab=VWB}
C {lab_pin.sym} 1820 1800 0 1 {name=l202 lab=VDDA}
T {holds X hard through the boost so G stays under VDDA} 1740 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MPCN l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 1830 0 1 {name=l203 lab=GN}
C {lab_pin.sym} 2080 1800 0 0 {name=l204 lab=VSSA}
C {lab_pin.sym} 2120 1770 0 1 {name=l205 lab=XN}
C {lab_pin.sym} 2120 1800 0 1 {name=l206 lab=XN}
T {cascode, well at X; no n+ on G} 2040 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MNCN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l207 lab=XN}
C {lab_pin.sym} -20 2100 0 0 {name=l208 lab=S}
C {lab_pin.sym} 20 2130 0 1 {name=l209 lab=VSSA}
C {lab_pin.sym} 20 2100 0 1 {name=l210 lab=VSSA}
T {clamps X in track} -60 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MWRN l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2130 0 1 {name=l211 lab=WN}
C {lab_pin.sym} 280 2100 0 0 {name=l212 lab=S2}
C {lab_pin.sym} 320 2070 0 1 {name=l213 lab=VDDA}
C {lab_pin.sym} 320 2100 0 1 {name=l214 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MBRN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2130 0 1 {name=l215 lab=BN}
C {lab_pin.sym} 580 2100 0 0 {name=l216 lab=S2}
C {lab_pin.sym} 620 2070 0 1 {name=l217 lab=VWB}
C {lab_pin.sym} 620 2100 0 1 {name=l218 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MQPN l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l219 lab=VDDA}
C {lab_pin.sym} 880 2100 0 0 {name=l220 lab=K}
C {lab_pin.sym} 920 2130 0 1 {name=l221 lab=QN}
C {lab_pin.sym} 920 2100 0 1 {name=l222 lab=VDDA}
T {isolated p-well at VDDA} 840 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=M4N l=0.13u w=15u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l223 lab=AN}
C {lab_pin.sym} 1180 2100 0 0 {name=l224 lab=M4G}
C {lab_pin.sym} 1220 2070 0 1 {name=l225 lab=QN}
C {lab_pin.sym} 1220 2100 0 1 {name=l226 lab=QN}
T {well at Q; returns A to VDDA, then boosts it} 1140 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 2100 0 0 {name=CbN0 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 2070 0 0 {name=l227 lab=QN}
C {lab_pin.sym} 1500 2130 0 0 {name=l228 lab=QBN}
T {Cb 2 x 3.75 pF: lifts A by 0.6 VDDA} 1440 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 2100 0 0 {name=CbN1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 2070 0 0 {name=l229 lab=QN}
C {lab_pin.sym} 1800 2130 0 0 {name=l230 lab=QBN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2100 0 0 {name=MQINP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 1 {name=l231 lab=QIN}
C {lab_pin.sym} 2080 2100 0 0 {name=l232 lab=QD}
C {lab_pin.sym} 2120 2070 0 1 {name=l233 lab=VDDA}
C {lab_pin.sym} 2120 2100 0 1 {name=l234 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MQINN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l235 lab=QIN}
C {lab_pin.sym} -20 2400 0 0 {name=l236 lab=QD}
C {lab_pin.sym} 20 2430 0 1 {name=l237 lab=VSSA}
C {lab_pin.sym} 20 2400 0 1 {name=l238 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MQBNP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2430 0 1 {name=l239 lab=QBN}
C {lab_pin.sym} 280 2400 0 0 {name=l240 lab=QIN}
C {lab_pin.sym} 320 2370 0 1 {name=l241 lab=VDDA}
C {lab_pin.sym} 320 2400 0 1 {name=l242 lab=VDDA}
T {weak: a slow boost keeps G near VWB} 240 2290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2400 0 0 {name=MQBNN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2370 0 1 {name=l243 lab=QBN}
C {lab_pin.sym} 580 2400 0 0 {name=l244 lab=QIN}
C {lab_pin.sym} 620 2430 0 1 {name=l245 lab=VSSA}
C {lab_pin.sym} 620 2400 0 1 {name=l246 lab=VSSA}
C {capa.sym} 900 2400 0 0 {name=Cwl_qn m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 2370 0 0 {name=l247 lab=QN}
C {lab_pin.sym} 900 2430 0 0 {name=l248 lab=VSSA}
C {capa.sym} 1200 2400 0 0 {name=Cwl_qbn m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 2370 0 0 {name=l249 lab=QBN}
C {lab_pin.sym} 1200 2430 0 0 {name=l250 lab=VSSA}
C {capa.sym} 1500 2400 0 0 {name=Cwl_xn m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1500 2370 0 0 {name=l251 lab=XN}
C {lab_pin.sym} 1500 2430 0 0 {name=l252 lab=VSSA}
C {capa.sym} 1800 2400 0 0 {name=Cwl_d m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1800 2370 0 0 {name=l253 lab=D}
C {lab_pin.sym} 1800 2430 0 0 {name=l254 lab=VSSA}
C {capa.sym} 2100 2400 0 0 {name=Cwl_db m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2100 2370 0 0 {name=l255 lab=DB}
C {lab_pin.sym} 2100 2430 0 0 {name=l256 lab=VSSA}
C {capa.sym} 0 2700 0 0 {name=Cwl_m4g m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 2670 0 0 {name=l257 lab=M4G}
C {lab_pin.sym} 0 2730 0 0 {name=l258 lab=VSSA}
C {capa.sym} 300 2700 0 0 {name=Cwl_k m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 2670 0 0 {name=l259 lab=K}
C {lab_pin.sym} 300 2730 0 0 {name=l260 lab=VSSA}
C {capa.sym} 600 2700 0 0 {name=Cwl_kb m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 600 2670 0 0 {name=l261 lab=KB}
C {lab_pin.sym} 600 2730 0 0 {name=l262 lab=VSSA}
T {SB = not (phi1 or P1D): high in hold and power-down} -60 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3630 0 0 {name=MSB1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3600 0 1 {name=lk17 lab=SB}
C {lab_pin.sym} -20 3630 0 0 {name=lk18 lab=PHI1}
C {lab_pin.sym} 20 3660 0 1 {name=lk19 lab=VSSA}
C {lab_pin.sym} 20 3630 0 1 {name=lk20 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 3630 0 0 {name=MSB2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 3600 0 1 {name=lk21 lab=SB}
C {lab_pin.sym} 200 3630 0 0 {name=lk22 lab=P1D}
C {lab_pin.sym} 240 3660 0 1 {name=lk23 lab=VSSA}
C {lab_pin.sym} 240 3630 0 1 {name=lk24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 3630 0 0 {name=MSB1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 3600 0 1 {name=lk25 lab=VDDA}
C {lab_pin.sym} 420 3630 0 0 {name=lk26 lab=PHI1}
C {lab_pin.sym} 460 3660 0 1 {name=lk27 lab=SB_X}
C {lab_pin.sym} 460 3630 0 1 {name=lk28 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 3630 0 0 {name=MSB2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3600 0 1 {name=lk29 lab=SB_X}
C {lab_pin.sym} 640 3630 0 0 {name=lk30 lab=P1D}
C {lab_pin.sym} 680 3660 0 1 {name=lk31 lab=SB}
C {lab_pin.sym} 680 3630 0 1 {name=lk32 lab=VDDA}
T {stack keeper} 820 3550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 3630 0 0 {name=MSBKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 3600 0 1 {name=lk33 lab=SB_X}
C {lab_pin.sym} 860 3630 0 0 {name=lk34 lab=PHI1}
C {lab_pin.sym} 900 3660 0 1 {name=lk35 lab=SB}
C {lab_pin.sym} 900 3630 0 1 {name=lk36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3630 0 0 {name=MSN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 3600 0 1 {name=lk37 lab=S}
C {lab_pin.sym} 1080 3630 0 0 {name=lk38 lab=SB}
C {lab_pin.sym} 1120 3660 0 1 {name=lk39 lab=VSSA}
C {lab_pin.sym} 1120 3630 0 1 {name=lk40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 3630 0 0 {name=MSP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3600 0 1 {name=lk41 lab=VDDA}
C {lab_pin.sym} 1300 3630 0 0 {name=lk42 lab=SB}
C {lab_pin.sym} 1340 3660 0 1 {name=lk43 lab=S}
C {lab_pin.sym} 1340 3630 0 1 {name=lk44 lab=VDDA}
C {capa.sym} 1540 3630 0 0 {name=Cwl_sb m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1540 3600 0 1 {name=lk45 lab=SB}
C {lab_pin.sym} 1540 3660 0 1 {name=lk46 lab=VSSA}
C {capa.sym} 1760 3630 0 0 {name=Cwl_s m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1760 3600 0 1 {name=lk47 lab=S}
C {lab_pin.sym} 1760 3660 0 1 {name=lk48 lab=VSSA}
T {phi1 delayed about 0.5 ns for the HG reset} -60 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4260 0 0 {name=MT1AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4230 0 1 {name=lk1 lab=T1_IN}
C {lab_pin.sym} -20 4260 0 0 {name=lk2 lab=PHI1}
C {lab_pin.sym} 20 4290 0 1 {name=lk3 lab=VSSA}
C {lab_pin.sym} 20 4260 0 1 {name=lk4 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 4260 0 0 {name=MT1AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 4230 0 1 {name=lk5 lab=VDDA}
C {lab_pin.sym} 200 4260 0 0 {name=lk6 lab=PHI1}
C {lab_pin.sym} 240 4290 0 1 {name=lk7 lab=T1_IN}
C {lab_pin.sym} 240 4260 0 1 {name=lk8 lab=VDDA}
C {sg13g2_pr/rppd.sym} 440 4260 0 0 {name=RT1 w=0.5e-6 l=6e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 4230 0 1 {name=lk9 lab=T1_IN}
C {lab_pin.sym} 440 4290 0 1 {name=lk10 lab=T1_RC}
C {sg13g2_pr/cap_cmim.sym} 660 4260 0 0 {name=CT1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 4230 0 1 {name=lk11 lab=T1_RC}
C {lab_pin.sym} 660 4290 0 1 {name=lk12 lab=VSSA}
T {long channel limits the crowbar current on the slow ramp} 820 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 4260 0 0 {name=MT1BN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4230 0 1 {name=lk13 lab=T1_X}
C {lab_pin.sym} 860 4260 0 0 {name=lk14 lab=T1_RC}
C {lab_pin.sym} 900 4290 0 1 {name=lk15 lab=VSSA}
C {lab_pin.sym} 900 4260 0 1 {name=lk16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4260 0 0 {name=MT1BP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 4230 0 1 {name=lk17 lab=VDDA}
C {lab_pin.sym} 1080 4260 0 0 {name=lk18 lab=T1_RC}
C {lab_pin.sym} 1120 4290 0 1 {name=lk19 lab=T1_X}
C {lab_pin.sym} 1120 4260 0 1 {name=lk20 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 4260 0 0 {name=MT1CN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 4230 0 1 {name=lk21 lab=P1DB}
C {lab_pin.sym} 1300 4260 0 0 {name=lk22 lab=T1_X}
C {lab_pin.sym} 1340 4290 0 1 {name=lk23 lab=VSSA}
C {lab_pin.sym} 1340 4260 0 1 {name=lk24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 4260 0 0 {name=MT1CP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 4230 0 1 {name=lk25 lab=VDDA}
C {lab_pin.sym} 1520 4260 0 0 {name=lk26 lab=T1_X}
C {lab_pin.sym} 1560 4290 0 1 {name=lk27 lab=P1DB}
C {lab_pin.sym} 1560 4260 0 1 {name=lk28 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 4260 0 0 {name=MT1DN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4230 0 1 {name=lk29 lab=P1D}
C {lab_pin.sym} 1740 4260 0 0 {name=lk30 lab=P1DB}
C {lab_pin.sym} 1780 4290 0 1 {name=lk31 lab=VSSA}
C {lab_pin.sym} 1780 4260 0 1 {name=lk32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 4260 0 0 {name=MT1DP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 4230 0 1 {name=lk33 lab=VDDA}
C {lab_pin.sym} 1960 4260 0 0 {name=lk34 lab=P1DB}
C {lab_pin.sym} 2000 4290 0 1 {name=lk35 lab=P1D}
C {lab_pin.sym} 2000 4260 0 1 {name=lk36 lab=VDDA}
T {a further 0.5 ns for the W and B return} -60 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4560 0 0 {name=MT2AN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4530 0 1 {name=lk37 lab=T2_IN}
C {lab_pin.sym} -20 4560 0 0 {name=lk38 lab=P1D}
C {lab_pin.sym} 20 4590 0 1 {name=lk39 lab=VSSA}
C {lab_pin.sym} 20 4560 0 1 {name=lk40 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 4560 0 0 {name=MT2AP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 4530 0 1 {name=lk41 lab=VDDA}
C {lab_pin.sym} 200 4560 0 0 {name=lk42 lab=P1D}
C {lab_pin.sym} 240 4590 0 1 {name=lk43 lab=T2_IN}
C {lab_pin.sym} 240 4560 0 1 {name=lk44 lab=VDDA}
C {sg13g2_pr/rppd.sym} 440 4560 0 0 {name=RT2 w=0.5e-6 l=8e-6 model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 440 4530 0 1 {name=lk45 lab=T2_IN}
C {lab_pin.sym} 440 4590 0 1 {name=lk46 lab=T2_RC}
C {sg13g2_pr/cap_cmim.sym} 660 4560 0 0 {name=CT2 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 660 4530 0 1 {name=lk47 lab=T2_RC}
C {lab_pin.sym} 660 4590 0 1 {name=lk48 lab=VSSA}
T {long channel limits the crowbar current on the slow ramp} 820 4480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 4560 0 0 {name=MT2BN l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4530 0 1 {name=lk49 lab=T2_X}
C {lab_pin.sym} 860 4560 0 0 {name=lk50 lab=T2_RC}
C {lab_pin.sym} 900 4590 0 1 {name=lk51 lab=VSSA}
C {lab_pin.sym} 900 4560 0 1 {name=lk52 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 4560 0 0 {name=MT2BP l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 4530 0 1 {name=lk53 lab=VDDA}
C {lab_pin.sym} 1080 4560 0 0 {name=lk54 lab=T2_RC}
C {lab_pin.sym} 1120 4590 0 1 {name=lk55 lab=T2_X}
C {lab_pin.sym} 1120 4560 0 1 {name=lk56 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 4560 0 0 {name=MT2CN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 4530 0 1 {name=lk57 lab=P2DB}
C {lab_pin.sym} 1300 4560 0 0 {name=lk58 lab=T2_X}
C {lab_pin.sym} 1340 4590 0 1 {name=lk59 lab=VSSA}
C {lab_pin.sym} 1340 4560 0 1 {name=lk60 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 4560 0 0 {name=MT2CP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 4530 0 1 {name=lk61 lab=VDDA}
C {lab_pin.sym} 1520 4560 0 0 {name=lk62 lab=T2_X}
C {lab_pin.sym} 1560 4590 0 1 {name=lk63 lab=P2DB}
C {lab_pin.sym} 1560 4560 0 1 {name=lk64 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 4560 0 0 {name=MT2DN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 4530 0 1 {name=lk65 lab=P2D}
C {lab_pin.sym} 1740 4560 0 0 {name=lk66 lab=P2DB}
C {lab_pin.sym} 1780 4590 0 1 {name=lk67 lab=VSSA}
C {lab_pin.sym} 1780 4560 0 1 {name=lk68 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 4560 0 0 {name=MT2DP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 4530 0 1 {name=lk69 lab=VDDA}
C {lab_pin.sym} 1960 4560 0 0 {name=lk70 lab=P2DB}
C {lab_pin.sym} 2000 4590 0 1 {name=lk71 lab=P2D}
C {lab_pin.sym} 2000 4560 0 1 {name=lk72 lab=VDDA}
T {SB2 = not (phi1 or P2D)} -60 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4860 0 0 {name=MSC1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 4830 0 1 {name=lk73 lab=SB2}
C {lab_pin.sym} -20 4860 0 0 {name=lk74 lab=PHI1}
C {lab_pin.sym} 20 4890 0 1 {name=lk75 lab=VSSA}
C {lab_pin.sym} 20 4860 0 1 {name=lk76 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 4860 0 0 {name=MSC2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 4830 0 1 {name=lk77 lab=SB2}
C {lab_pin.sym} 200 4860 0 0 {name=lk78 lab=P2D}
C {lab_pin.sym} 240 4890 0 1 {name=lk79 lab=VSSA}
C {lab_pin.sym} 240 4860 0 1 {name=lk80 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 4860 0 0 {name=MSC1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 4830 0 1 {name=lk81 lab=VDDA}
C {lab_pin.sym} 420 4860 0 0 {name=lk82 lab=PHI1}
C {lab_pin.sym} 460 4890 0 1 {name=lk83 lab=SB2_X}
C {lab_pin.sym} 460 4860 0 1 {name=lk84 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 4860 0 0 {name=MSC2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 4830 0 1 {name=lk85 lab=SB2_X}
C {lab_pin.sym} 640 4860 0 0 {name=lk86 lab=P2D}
C {lab_pin.sym} 680 4890 0 1 {name=lk87 lab=SB2}
C {lab_pin.sym} 680 4860 0 1 {name=lk88 lab=VDDA}
T {stack keeper} 820 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 4860 0 0 {name=MSCKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 4830 0 1 {name=lk89 lab=SB2_X}
C {lab_pin.sym} 860 4860 0 0 {name=lk90 lab=PHI1}
C {lab_pin.sym} 900 4890 0 1 {name=lk91 lab=SB2}
C {lab_pin.sym} 900 4860 0 1 {name=lk92 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 4860 0 0 {name=MS2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 4830 0 1 {name=lk93 lab=S2}
C {lab_pin.sym} 1080 4860 0 0 {name=lk94 lab=SB2}
C {lab_pin.sym} 1120 4890 0 1 {name=lk95 lab=VSSA}
C {lab_pin.sym} 1120 4860 0 1 {name=lk96 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 4860 0 0 {name=MS2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 4830 0 1 {name=lk97 lab=VDDA}
C {lab_pin.sym} 1300 4860 0 0 {name=lk98 lab=SB2}
C {lab_pin.sym} 1340 4890 0 1 {name=lk99 lab=S2}
C {lab_pin.sym} 1340 4860 0 1 {name=lk100 lab=VDDA}
C {capa.sym} 1540 4860 0 0 {name=Cwl_s2 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1540 4830 0 1 {name=lk101 lab=S2}
C {lab_pin.sym} 1540 4890 0 1 {name=lk102 lab=VSSA}
T {HR = not P1D: HB is held 0.5 ns into track and pulled down 0.5 ns after phi1 falls, once HG is low} -60 5410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5490 0 0 {name=MHRN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5460 0 1 {name=lk1 lab=HR}
C {lab_pin.sym} -20 5490 0 0 {name=lk2 lab=P1D}
C {lab_pin.sym} 20 5520 0 1 {name=lk3 lab=VSSA}
C {lab_pin.sym} 20 5490 0 1 {name=lk4 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 5490 0 0 {name=MHRP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 5460 0 1 {name=lk9 lab=VDDA}
C {lab_pin.sym} 420 5490 0 0 {name=lk10 lab=P1D}
C {lab_pin.sym} 460 5520 0 1 {name=lk11 lab=HR}
C {lab_pin.sym} 460 5490 0 1 {name=lk12 lab=VDDA}
T {local phi1b: HG pull-down and HC kick} 1040 5410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 5490 0 0 {name=MPBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 5460 0 1 {name=lk21 lab=PB}
C {lab_pin.sym} 1080 5490 0 0 {name=lk22 lab=PHI1}
C {lab_pin.sym} 1120 5520 0 1 {name=lk23 lab=VSSA}
C {lab_pin.sym} 1120 5490 0 1 {name=lk24 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 5490 0 0 {name=MPBP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 5460 0 1 {name=lk25 lab=VDDA}
C {lab_pin.sym} 1300 5490 0 0 {name=lk26 lab=PHI1}
C {lab_pin.sym} 1340 5520 0 1 {name=lk27 lab=PB}
C {lab_pin.sym} 1340 5490 0 1 {name=lk28 lab=VDDA}
C {capa.sym} 1540 5490 0 0 {name=Cwl_hr m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1540 5460 0 1 {name=lk29 lab=HR}
C {lab_pin.sym} 1540 5520 0 1 {name=lk30 lab=VSSA}
T {QD = not (P1D or D2 or M4GB): the plate boost waits for M4G to turn M4 off in hold, and QB falls only on P1D, after the A switch holds A at the input} -60 5830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 5910 0 0 {name=MQD1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 5880 0 1 {name=lq1 lab=QD}
C {lab_pin.sym} -20 5910 0 0 {name=lq2 lab=D2}
C {lab_pin.sym} 20 5940 0 1 {name=lq3 lab=VSSA}
C {lab_pin.sym} 20 5910 0 1 {name=lq4 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 5910 0 0 {name=MQD2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 5880 0 1 {name=lq5 lab=QD}
C {lab_pin.sym} 200 5910 0 0 {name=lq6 lab=P1D}
C {lab_pin.sym} 240 5940 0 1 {name=lq7 lab=VSSA}
C {lab_pin.sym} 240 5910 0 1 {name=lq8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 5910 0 0 {name=MQD1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 5880 0 1 {name=lq9 lab=VDDA}
C {lab_pin.sym} 420 5910 0 0 {name=lq10 lab=D2}
C {lab_pin.sym} 460 5940 0 1 {name=lq11 lab=QD_X}
C {lab_pin.sym} 460 5910 0 1 {name=lq12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 5910 0 0 {name=MQD2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 5880 0 1 {name=lq13 lab=QD_X}
C {lab_pin.sym} 640 5910 0 0 {name=lq14 lab=P1D}
C {lab_pin.sym} 680 5940 0 1 {name=lq15 lab=QD_Y}
C {lab_pin.sym} 680 5910 0 1 {name=lq16 lab=VDDA}
T {stack keeper} 820 5830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 5910 0 0 {name=MQDKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 5880 0 1 {name=lq17 lab=QD_X}
C {lab_pin.sym} 860 5910 0 0 {name=lq18 lab=D2}
C {lab_pin.sym} 900 5940 0 1 {name=lq19 lab=QD}
C {lab_pin.sym} 900 5910 0 1 {name=lq20 lab=VSSA}
C {capa.sym} 1100 5910 0 0 {name=Cwl_qd m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1100 5880 0 1 {name=lq21 lab=QD}
C {lab_pin.sym} 1100 5940 0 1 {name=lq22 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6110 0 0 {name=MQD3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6080 0 1 {name=lq23 lab=QD}
C {lab_pin.sym} -20 6110 0 0 {name=lq24 lab=M4GB}
C {lab_pin.sym} 20 6140 0 1 {name=lq25 lab=VSSA}
C {lab_pin.sym} 20 6110 0 1 {name=lq26 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 6110 0 0 {name=MQD3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 6080 0 1 {name=lq27 lab=QD_Y}
C {lab_pin.sym} 200 6110 0 0 {name=lq28 lab=M4GB}
C {lab_pin.sym} 240 6140 0 1 {name=lq29 lab=QD}
C {lab_pin.sym} 240 6110 0 1 {name=lq30 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 6110 0 0 {name=MQDK2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 6080 0 1 {name=lq31 lab=QD_Y}
C {lab_pin.sym} 420 6110 0 0 {name=lq32 lab=M4GB}
C {lab_pin.sym} 460 6140 0 1 {name=lq33 lab=QD}
C {lab_pin.sym} 460 6110 0 1 {name=lq34 lab=VSSA}
T {the MIM cap slows M4GB, so the boost also waits for K to recover from its first step off uncharged caps} 640 6030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 6110 0 0 {name=MM4BP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 6080 0 1 {name=lq35 lab=VDDA}
C {lab_pin.sym} 680 6110 0 0 {name=lq36 lab=M4G}
C {lab_pin.sym} 720 6140 0 1 {name=lq37 lab=M4GB}
C {lab_pin.sym} 720 6110 0 1 {name=lq38 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 6110 0 0 {name=MM4BN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 6080 0 1 {name=lq39 lab=M4GB}
C {lab_pin.sym} 900 6110 0 0 {name=lq40 lab=M4G}
C {lab_pin.sym} 940 6140 0 1 {name=lq41 lab=VSSA}
C {lab_pin.sym} 940 6110 0 1 {name=lq42 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1000 6210 0 0 {name=CM4B model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 6180 0 0 {name=lq45 lab=M4GB}
C {lab_pin.sym} 1000 6240 0 0 {name=lq46 lab=VSSA}
T {slows the KEA edge into KEB, which kicked KEB over the rail} 1140 6030 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 6110 0 0 {name=CKEB model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 6080 0 0 {name=lq43 lab=KEB}
C {lab_pin.sym} 1200 6140 0 0 {name=lq44 lab=VSSA}
T {strong hold on QB while M4 returns A; open at the start of track, so the weak device lowers QB slowly and MQP keeps QP near VDDA while K is high. The QI device sits at the rail so that its edge cannot kick QB} -60 6320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 6400 0 0 {name=MQBPS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 6370 0 1 {name=lqsPS0 lab=QBP}
C {lab_pin.sym} -20 6400 0 0 {name=lqsPS1 lab=D2}
C {lab_pin.sym} 20 6430 0 1 {name=lqsPS2 lab=QSP}
C {lab_pin.sym} 20 6400 0 1 {name=lqsPS3 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 6400 0 0 {name=MQBPT l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 6370 0 1 {name=lqsPT0 lab=QSP}
C {lab_pin.sym} 200 6400 0 0 {name=lqsPT1 lab=QIP}
C {lab_pin.sym} 240 6430 0 1 {name=lqsPT2 lab=VSSA}
C {lab_pin.sym} 240 6400 0 1 {name=lqsPT3 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 6400 0 0 {name=MQBPK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 6370 0 1 {name=lqsPK0 lab=QSP}
C {lab_pin.sym} 420 6400 0 0 {name=lqsPK1 lab=QD}
C {lab_pin.sym} 460 6430 0 1 {name=lqsPK2 lab=VSSA}
C {lab_pin.sym} 460 6400 0 1 {name=lqsPK3 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 6400 0 0 {name=MQBNS l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 6370 0 1 {name=lqsNS0 lab=QBN}
C {lab_pin.sym} 640 6400 0 0 {name=lqsNS1 lab=D2}
C {lab_pin.sym} 680 6430 0 1 {name=lqsNS2 lab=QSN}
C {lab_pin.sym} 680 6400 0 1 {name=lqsNS3 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 6400 0 0 {name=MQBNT l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 6370 0 1 {name=lqsNT0 lab=QSN}
C {lab_pin.sym} 860 6400 0 0 {name=lqsNT1 lab=QIN}
C {lab_pin.sym} 900 6430 0 1 {name=lqsNT2 lab=VSSA}
C {lab_pin.sym} 900 6400 0 1 {name=lqsNT3 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 6400 0 0 {name=MQBNK l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 6370 0 1 {name=lqsNK0 lab=QSN}
C {lab_pin.sym} 1080 6400 0 0 {name=lqsNK1 lab=QD}
C {lab_pin.sym} 1120 6430 0 1 {name=lqsNK2 lab=VSSA}
C {lab_pin.sym} 1120 6400 0 1 {name=lqsNK3 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 0 6700 0 0 {name=CSB2 model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 6670 0 0 {name=lc6700_0a lab=SB2}
C {lab_pin.sym} 0 6730 0 0 {name=lc6700_0b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 200 6700 0 0 {name=CQD model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 6670 0 0 {name=lc6700_1a lab=QD}
C {lab_pin.sym} 200 6730 0 0 {name=lc6700_1b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 400 6700 0 0 {name=CKDB model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 6670 0 0 {name=lc6700_2a lab=KDB}
C {lab_pin.sym} 400 6730 0 0 {name=lc6700_2b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 600 6700 0 0 {name=CKEA model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 6670 0 0 {name=lc6700_3a lab=KEA}
C {lab_pin.sym} 600 6730 0 0 {name=lc6700_3b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 800 6700 0 0 {name=CKD model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 6670 0 0 {name=lc6700_4a lab=KD}
C {lab_pin.sym} 800 6730 0 0 {name=lc6700_4b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1000 6700 0 0 {name=CKDA model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 6670 0 0 {name=lc6700_5a lab=KDA}
C {lab_pin.sym} 1000 6730 0 0 {name=lc6700_5b lab=VSSA}
T {small caps against the Miller kick of fast inputs, which lifted these nodes over the rails} -60 6620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 6900 0 0 {name=CT1X model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 6870 0 0 {name=lc6900_0a lab=T1_X}
C {lab_pin.sym} 0 6930 0 0 {name=lc6900_0b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 200 6900 0 0 {name=CT2X model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 6870 0 0 {name=lc6900_1a lab=T2_X}
C {lab_pin.sym} 200 6930 0 0 {name=lc6900_1b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 0 7100 0 0 {name=CQDX model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 7070 0 0 {name=lc7100_0a lab=QD_X}
C {lab_pin.sym} 0 7130 0 0 {name=lc7100_0b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 200 7100 0 0 {name=CQDY model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 7070 0 0 {name=lc7100_1a lab=QD_Y}
C {lab_pin.sym} 200 7130 0 0 {name=lc7100_1b lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 400 7100 0 0 {name=CP2D model=cap_cmim w=2.6e-6 l=2.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 7070 0 0 {name=lc7100_2a lab=P2D}
C {lab_pin.sym} 400 7130 0 0 {name=lc7100_2b lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 7300 0 0 {name=MQDK3N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 7270 0 1 {name=lq47 lab=QD_Y}
C {lab_pin.sym} -20 7300 0 0 {name=lq48 lab=P1D}
C {lab_pin.sym} 20 7330 0 1 {name=lq49 lab=QD}
C {lab_pin.sym} 20 7300 0 1 {name=lq50 lab=VSSA}
T {QD_Y keeper for track, where P1D opens the stack above it and M4G leaves M4GB low} -60 7220 0 0 0.2 0.2 {}

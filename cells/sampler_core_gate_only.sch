v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=INN}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=OUTN}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=AP}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=AN}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=GP}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=GN}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=WP}
C {iopin.sym} -400 -220 0 0 {name=p10 lab=WN}
C {iopin.sym} -400 -200 0 0 {name=p11 lab=BP}
C {iopin.sym} -400 -180 0 0 {name=p12 lab=BN}
C {iopin.sym} -400 -160 0 0 {name=p13 lab=KB}
C {iopin.sym} -400 -140 0 0 {name=p14 lab=SB}
C {iopin.sym} -400 -120 0 0 {name=p15 lab=HR}
C {iopin.sym} -400 -100 0 0 {name=p16 lab=PB}
C {iopin.sym} -400 -80 0 0 {name=p17 lab=D}
C {iopin.sym} -400 -60 0 0 {name=p18 lab=VDDA}
C {iopin.sym} -400 -40 0 0 {name=p19 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1P l=0.13u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=OUTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {switch, 56 um for 100 ohm at ss_cold, well at VDDA} -60 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CgatePa model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=AP}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=GP}
T {C_gate 2 x 2.4 pF, 30 x the load on G} 240 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CgatePb model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=AP}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=GP}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CwellP model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l9 lab=WP}
C {lab_pin.sym} 900 30 0 0 {name=l10 lab=BP}
T {C_well 1.5 pF, 15 x the load on W} 840 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MNA1P l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 lab=YP}
C {lab_pin.sym} 1180 0 0 0 {name=l12 lab=HGP}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=INP}
C {lab_pin.sym} 1220 0 0 1 {name=l14 lab=INP}
T {slow on purpose: G falls over 2 ns} 1140 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MNA2P l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l15 lab=AP}
C {lab_pin.sym} 1480 0 0 0 {name=l16 lab=HP}
C {lab_pin.sym} 1520 30 0 1 {name=l17 lab=YP}
C {lab_pin.sym} 1520 0 0 1 {name=l18 lab=YP}
T {isolated p-well at Y keeps A off n+ to substrate, wide so A follows Y down} 1440 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MYP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=YP}
C {lab_pin.sym} 1780 0 0 0 {name=l20 lab=D}
C {lab_pin.sym} 1820 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1820 0 0 1 {name=l22 lab=VDDA}
T {parks Y at VDDA in hold} 1740 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MBP l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l23 lab=BP}
C {lab_pin.sym} 2080 0 0 0 {name=l24 lab=HGP}
C {lab_pin.sym} 2120 30 0 1 {name=l25 lab=INP}
C {lab_pin.sym} 2120 0 0 1 {name=l26 lab=INP}
T {faster than the A path} 2040 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=CHP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l27 lab=HP}
C {lab_pin.sym} 0 330 0 0 {name=l28 lab=HBP}
T {holds VDDA for the A and B switch gates} -60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 300 0 0 {name=CHBP model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 270 0 0 {name=l29 lab=HBP}
C {lab_pin.sym} 300 330 0 0 {name=l30 lab=VSSA}
T {0.2 pF holds the H pair down while HG first charges, before KB is pumped} 240 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MHRP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l31 lab=HBP}
C {lab_pin.sym} 580 300 0 0 {name=l32 lab=HR}
C {lab_pin.sym} 620 330 0 1 {name=l33 lab=VSSA}
C {lab_pin.sym} 620 300 0 1 {name=l34 lab=VSSA}
T {slow: HB falls over about 2 ns, so HC follows H down through MGQ} 540 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MHPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 880 300 0 0 {name=l36 lab=KB}
C {lab_pin.sym} 920 330 0 1 {name=l37 lab=HP}
C {lab_pin.sym} 920 300 0 1 {name=l38 lab=VDDA}
T {isolated p-well at VDDA} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MHBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=HBP}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=HGP}
C {lab_pin.sym} 1220 330 0 1 {name=l41 lab=INP}
C {lab_pin.sym} 1220 300 0 1 {name=l42 lab=HBP}
T {isolated p-well at HB} 1140 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MGPP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l43 lab=HGP}
C {lab_pin.sym} 1480 300 0 0 {name=l44 lab=HCP}
C {lab_pin.sym} 1520 270 0 1 {name=l45 lab=HP}
C {lab_pin.sym} 1520 300 0 1 {name=l46 lab=HP}
T {well at H} 1440 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MGQP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 330 0 1 {name=l47 lab=HCP}
C {lab_pin.sym} 1780 300 0 0 {name=l48 lab=HGP}
C {lab_pin.sym} 1820 270 0 1 {name=l49 lab=HP}
C {lab_pin.sym} 1820 300 0 1 {name=l50 lab=HP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MGLP l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l51 lab=HCP}
C {lab_pin.sym} 2080 300 0 0 {name=l52 lab=HGP}
C {lab_pin.sym} 2120 330 0 1 {name=l53 lab=HBP}
C {lab_pin.sym} 2120 300 0 1 {name=l54 lab=HBP}
T {isolated p-well at HB} 2040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MGN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l59 lab=HGP}
C {lab_pin.sym} 280 600 0 0 {name=l60 lab=VDDA}
C {lab_pin.sym} 320 630 0 1 {name=l61 lab=HMP}
C {lab_pin.sym} 320 600 0 1 {name=l62 lab=HMP}
T {cascode, isolated p-well at HM} 240 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MGN1P l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l63 lab=HMP}
C {lab_pin.sym} 580 600 0 0 {name=l64 lab=SB}
C {lab_pin.sym} 620 630 0 1 {name=l65 lab=VSSA}
C {lab_pin.sym} 620 600 0 1 {name=l66 lab=VSSA}
T {weak keeper: holds HG at ground in hold and in power-down. SB rises after HG has reached HB} 540 490 0 0 0.2 0.2 {}
C {capa.sym} 900 600 0 0 {name=Cwl_ap m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 570 0 0 {name=l67 lab=AP}
C {lab_pin.sym} 900 630 0 0 {name=l68 lab=VSSA}
C {capa.sym} 1200 600 0 0 {name=Cwl_gp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 570 0 0 {name=l69 lab=GP}
C {lab_pin.sym} 1200 630 0 0 {name=l70 lab=VSSA}
C {capa.sym} 1500 600 0 0 {name=Cwl_wp m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1500 570 0 0 {name=l71 lab=WP}
C {lab_pin.sym} 1500 630 0 0 {name=l72 lab=VSSA}
C {capa.sym} 1800 600 0 0 {name=Cwl_bp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1800 570 0 0 {name=l73 lab=BP}
C {lab_pin.sym} 1800 630 0 0 {name=l74 lab=VSSA}
C {capa.sym} 2100 600 0 0 {name=Cwl_hp m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2100 570 0 0 {name=l75 lab=HP}
C {lab_pin.sym} 2100 630 0 0 {name=l76 lab=VSSA}
C {capa.sym} 0 900 0 0 {name=Cwl_hgp m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 870 0 0 {name=l77 lab=HGP}
C {lab_pin.sym} 0 930 0 0 {name=l78 lab=VSSA}
C {capa.sym} 300 900 0 0 {name=Cwl_yp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 870 0 0 {name=l79 lab=YP}
C {lab_pin.sym} 300 930 0 0 {name=l80 lab=VSSA}
C {capa.sym} 600 900 0 0 {name=Cwl_outp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 600 870 0 0 {name=l81 lab=OUTP}
C {lab_pin.sym} 600 930 0 0 {name=l82 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M1N l=0.13u w=56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 930 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 880 900 0 0 {name=l84 lab=GN}
C {lab_pin.sym} 920 870 0 1 {name=l85 lab=INN}
C {lab_pin.sym} 920 900 0 1 {name=l86 lab=VDDA}
T {switch, 56 um for 100 ohm at ss_cold, well at VDDA} 840 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=CgateNa model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 0 {name=l87 lab=AN}
C {lab_pin.sym} 1200 930 0 0 {name=l88 lab=GN}
T {C_gate 2 x 2.4 pF, 30 x the load on G} 1140 790 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 900 0 0 {name=CgateNb model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 870 0 0 {name=l89 lab=AN}
C {lab_pin.sym} 1500 930 0 0 {name=l90 lab=GN}
C {sg13g2_pr/cap_cmim.sym} 1800 900 0 0 {name=CwellN model=cap_cmim w=32e-6 l=32e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 870 0 0 {name=l91 lab=WN}
C {lab_pin.sym} 1800 930 0 0 {name=l92 lab=BN}
T {C_well 1.5 pF, 15 x the load on W} 1740 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MNA1N l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l93 lab=YN}
C {lab_pin.sym} 2080 900 0 0 {name=l94 lab=HGN}
C {lab_pin.sym} 2120 930 0 1 {name=l95 lab=INN}
C {lab_pin.sym} 2120 900 0 1 {name=l96 lab=INN}
T {slow on purpose: G falls over 2 ns} 2040 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MNA2N l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l97 lab=AN}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=HN}
C {lab_pin.sym} 20 1230 0 1 {name=l99 lab=YN}
C {lab_pin.sym} 20 1200 0 1 {name=l100 lab=YN}
T {isolated p-well at Y keeps A off n+ to substrate, wide so A follows Y down} -60 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MYN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1230 0 1 {name=l101 lab=YN}
C {lab_pin.sym} 280 1200 0 0 {name=l102 lab=D}
C {lab_pin.sym} 320 1170 0 1 {name=l103 lab=VDDA}
C {lab_pin.sym} 320 1200 0 1 {name=l104 lab=VDDA}
T {parks Y at VDDA in hold} 240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MBN l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1170 0 1 {name=l105 lab=BN}
C {lab_pin.sym} 580 1200 0 0 {name=l106 lab=HGN}
C {lab_pin.sym} 620 1230 0 1 {name=l107 lab=INN}
C {lab_pin.sym} 620 1200 0 1 {name=l108 lab=INN}
T {faster than the A path} 540 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=CHN model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l109 lab=HN}
C {lab_pin.sym} 900 1230 0 0 {name=l110 lab=HBN}
T {holds VDDA for the A and B switch gates} 840 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CHBN model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l111 lab=HBN}
C {lab_pin.sym} 1200 1230 0 0 {name=l112 lab=VSSA}
T {0.2 pF holds the H pair down while HG first charges, before KB is pumped} 1140 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1200 0 0 {name=MHRN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l113 lab=HBN}
C {lab_pin.sym} 1480 1200 0 0 {name=l114 lab=HR}
C {lab_pin.sym} 1520 1230 0 1 {name=l115 lab=VSSA}
C {lab_pin.sym} 1520 1200 0 1 {name=l116 lab=VSSA}
T {slow: HB falls over about 2 ns, so HC follows H down through MGQ} 1440 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MHPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 1780 1200 0 0 {name=l118 lab=KB}
C {lab_pin.sym} 1820 1230 0 1 {name=l119 lab=HN}
C {lab_pin.sym} 1820 1200 0 1 {name=l120 lab=VDDA}
T {isolated p-well at VDDA} 1740 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MHBN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l121 lab=HBN}
C {lab_pin.sym} 2080 1200 0 0 {name=l122 lab=HGN}
C {lab_pin.sym} 2120 1230 0 1 {name=l123 lab=INN}
C {lab_pin.sym} 2120 1200 0 1 {name=l124 lab=HBN}
T {isolated p-well at HB} 2040 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MGPN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l125 lab=HGN}
C {lab_pin.sym} -20 1500 0 0 {name=l126 lab=HCN}
C {lab_pin.sym} 20 1470 0 1 {name=l127 lab=HN}
C {lab_pin.sym} 20 1500 0 1 {name=l128 lab=HN}
T {well at H} -60 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MGQN l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1530 0 1 {name=l129 lab=HCN}
C {lab_pin.sym} 280 1500 0 0 {name=l130 lab=HGN}
C {lab_pin.sym} 320 1470 0 1 {name=l131 lab=HN}
C {lab_pin.sym} 320 1500 0 1 {name=l132 lab=HN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MGLN l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1470 0 1 {name=l133 lab=HCN}
C {lab_pin.sym} 580 1500 0 0 {name=l134 lab=HGN}
C {lab_pin.sym} 620 1530 0 1 {name=l135 lab=HBN}
C {lab_pin.sym} 620 1500 0 1 {name=l136 lab=HBN}
T {isolated p-well at HB} 540 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MGN2N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l141 lab=HGN}
C {lab_pin.sym} 1180 1500 0 0 {name=l142 lab=VDDA}
C {lab_pin.sym} 1220 1530 0 1 {name=l143 lab=HMN}
C {lab_pin.sym} 1220 1500 0 1 {name=l144 lab=HMN}
T {cascode, isolated p-well at HM} 1140 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MGN1N l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l145 lab=HMN}
C {lab_pin.sym} 1480 1500 0 0 {name=l146 lab=SB}
C {lab_pin.sym} 1520 1530 0 1 {name=l147 lab=VSSA}
C {lab_pin.sym} 1520 1500 0 1 {name=l148 lab=VSSA}
T {weak keeper: holds HG at ground in hold and in power-down} 1440 1390 0 0 0.2 0.2 {}
C {capa.sym} 1800 1500 0 0 {name=Cwl_an m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1800 1470 0 0 {name=l149 lab=AN}
C {lab_pin.sym} 1800 1530 0 0 {name=l150 lab=VSSA}
C {capa.sym} 2100 1500 0 0 {name=Cwl_gn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2100 1470 0 0 {name=l151 lab=GN}
C {lab_pin.sym} 2100 1530 0 0 {name=l152 lab=VSSA}
C {capa.sym} 0 1800 0 0 {name=Cwl_wn m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 1770 0 0 {name=l153 lab=WN}
C {lab_pin.sym} 0 1830 0 0 {name=l154 lab=VSSA}
C {capa.sym} 300 1800 0 0 {name=Cwl_bn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 1770 0 0 {name=l155 lab=BN}
C {lab_pin.sym} 300 1830 0 0 {name=l156 lab=VSSA}
C {capa.sym} 600 1800 0 0 {name=Cwl_hn m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 600 1770 0 0 {name=l157 lab=HN}
C {lab_pin.sym} 600 1830 0 0 {name=l158 lab=VSSA}
C {capa.sym} 900 1800 0 0 {name=Cwl_hgn m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 900 1770 0 0 {name=l159 lab=HGN}
C {lab_pin.sym} 900 1830 0 0 {name=l160 lab=VSSA}
C {capa.sym} 1200 1800 0 0 {name=Cwl_yn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 1770 0 0 {name=l161 lab=YN}
C {lab_pin.sym} 1200 1830 0 0 {name=l162 lab=VSSA}
C {capa.sym} 1500 1800 0 0 {name=Cwl_outn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1500 1770 0 0 {name=l163 lab=OUTN}
C {lab_pin.sym} 1500 1830 0 0 {name=l164 lab=VSSA}
C {capa.sym} 2100 1800 0 0 {name=Cwl_hr m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2100 1770 0 0 {name=l167 lab=HR}
C {lab_pin.sym} 2100 1830 0 0 {name=l168 lab=VSSA}
C {capa.sym} 0 2100 0 0 {name=Cwl_pb m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 2070 0 0 {name=l169 lab=PB}
C {lab_pin.sym} 0 2130 0 0 {name=l170 lab=VSSA}
C {capa.sym} 300 2100 0 0 {name=Cwl_kb m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 300 2070 0 0 {name=l171 lab=KB}
C {lab_pin.sym} 300 2130 0 0 {name=l172 lab=VSSA}
T {kicks HC across the latch at each phi1 edge: MGP is off before the pull-down acts; 7 um, since 5 um left HG unset at ss, 1.08 V, -40 C with bcs capacitors} -60 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2730 0 0 {name=CKP model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2700 0 0 {name=lk1 lab=HCP}
C {lab_pin.sym} 0 2760 0 0 {name=lk2 lab=PB}
C {sg13g2_pr/cap_cmim.sym} 300 2730 0 0 {name=CKN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 2700 0 0 {name=lk3 lab=HCN}
C {lab_pin.sym} 300 2760 0 0 {name=lk4 lab=PB}
T {HG to HB while H is still boosted, isolated p-well at HB} -60 2950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3030 0 0 {name=MGZP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3000 0 1 {name=lk5 lab=HGP}
C {lab_pin.sym} -20 3030 0 0 {name=lk6 lab=HCP}
C {lab_pin.sym} 20 3060 0 1 {name=lk7 lab=HBP}
C {lab_pin.sym} 20 3030 0 1 {name=lk8 lab=HBP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3030 0 0 {name=MGZN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3000 0 1 {name=lk9 lab=HGN}
C {lab_pin.sym} 280 3030 0 0 {name=lk10 lab=HCN}
C {lab_pin.sym} 320 3060 0 1 {name=lk11 lab=HBN}
C {lab_pin.sym} 320 3030 0 1 {name=lk12 lab=HBN}
T {HM held by its own capacitance so that SB cannot kick it} -60 3250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 3330 0 0 {name=CHMP model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3300 0 0 {name=lm1 lab=HMP}
C {lab_pin.sym} 0 3360 0 0 {name=lm2 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 300 3330 0 0 {name=CHMN model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 3300 0 0 {name=lm3 lab=HMN}
C {lab_pin.sym} 300 3360 0 0 {name=lm4 lab=VSSA}

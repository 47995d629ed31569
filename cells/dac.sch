v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=D}
C {ipin.sym} 80 -400 0 0 {name=p2 lab=DB}
C {ipin.sym} 120 -400 0 0 {name=p14 lab=PHI1}
C {ipin.sym} 160 -400 0 0 {name=p3 lab=PHI2}
C {ipin.sym} 240 -400 0 0 {name=p4 lab=PHI2B}
C {ipin.sym} 320 -400 0 0 {name=p5 lab=SHARE}
C {ipin.sym} 400 -400 0 0 {name=p6 lab=SHAREB}
C {iopin.sym} 480 -400 0 0 {name=p7 lab=VREF}
C {iopin.sym} 560 -400 0 0 {name=p8 lab=TOP1P}
C {iopin.sym} 640 -400 0 0 {name=p9 lab=TOP1N}
C {iopin.sym} 720 -400 0 0 {name=p10 lab=TOP2P}
C {iopin.sym} 800 -400 0 0 {name=p11 lab=TOP2N}
C {iopin.sym} 880 -400 0 0 {name=p12 lab=VDDA}
C {iopin.sym} 960 -400 0 0 {name=p13 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNUPa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=refp_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI2}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=up_x}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {drives 44 um of switch gate in under 1 ns} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MNUPb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=up_x}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=D}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 0 0 0 {name=MPUPa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=PHI2}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=refp_b}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MPUPb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=D}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=refp_b}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MNUPI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=gndn}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=refp_b}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MPUPI l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=VDDA}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=refp_b}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=gndn}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MNUNa l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=refn_b}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=PHI2}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=un_x}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MNUNb l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=un_x}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=DB}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=VSSA}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 0 0 0 {name=MPUNa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l33 lab=VDDA}
C {lab_pin.sym} 1740 0 0 0 {name=l34 lab=PHI2}
C {lab_pin.sym} 1780 30 0 1 {name=l35 lab=refn_b}
C {lab_pin.sym} 1780 0 0 1 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 0 0 0 {name=MPUNb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l37 lab=VDDA}
C {lab_pin.sym} 1960 0 0 0 {name=l38 lab=DB}
C {lab_pin.sym} 2000 30 0 1 {name=l39 lab=refn_b}
C {lab_pin.sym} 2000 0 0 1 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNUNI l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l41 lab=gndp}
C {lab_pin.sym} 2180 0 0 0 {name=l42 lab=refn_b}
C {lab_pin.sym} 2220 30 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 2220 0 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 0 0 0 {name=MPUNI l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 1 {name=l45 lab=VDDA}
C {lab_pin.sym} 2400 0 0 0 {name=l46 lab=refn_b}
C {lab_pin.sym} 2440 30 0 1 {name=l47 lab=gndp}
C {lab_pin.sym} 2440 0 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MR1P l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l49 lab=VREF}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=refp_b}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=TOP1P}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=VDDA}
T {165 ohm at 0.8 V and ss_cold, 0.22 V overdrive, settles 4 pF to 0.01 % in 20 ns} -60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 300 0 0 {name=MR1N l=0.13u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l53 lab=VREF}
C {lab_pin.sym} 200 300 0 0 {name=l54 lab=refn_b}
C {lab_pin.sym} 240 330 0 1 {name=l55 lab=TOP1N}
C {lab_pin.sym} 240 300 0 1 {name=l56 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 300 0 0 {name=MG1P l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l57 lab=TOP1P}
C {lab_pin.sym} 420 300 0 0 {name=l58 lab=gndp}
C {lab_pin.sym} 460 330 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 460 300 0 1 {name=l60 lab=VSSA}
T {passes ground, full overdrive} 380 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 300 0 0 {name=MG1N l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 270 0 1 {name=l61 lab=TOP1N}
C {lab_pin.sym} 640 300 0 0 {name=l62 lab=gndn}
C {lab_pin.sym} 680 330 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 680 300 0 1 {name=l64 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 300 0 0 {name=MS1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l65 lab=TOP1P}
C {lab_pin.sym} 860 300 0 0 {name=l66 lab=SHARE}
C {lab_pin.sym} 900 330 0 1 {name=l67 lab=TOP1N}
C {lab_pin.sym} 900 300 0 1 {name=l68 lab=VSSA}
T {share in phase 1 with the bottom plates held, 0.16 V overdrive at 0.4 V; wide to equalise 4 pF plates within the 3 ns pulse at ss_cold} 820 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MR2P l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l69 lab=VREF}
C {lab_pin.sym} -20 600 0 0 {name=l70 lab=refp_b}
C {lab_pin.sym} 20 630 0 1 {name=l71 lab=TOP2P}
C {lab_pin.sym} 20 600 0 1 {name=l72 lab=VDDA}
T {Cd2 is 0.33 pF} -60 520 0 0 0.2 0.2 {}
T {shorts Cd2's top plates for all of phase 1 while the bottom plates are held, so no charge of the last bit is left; L 1 um for overdrive at 0.4 V and ss_cold} 820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=MR2N l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 1 {name=l73 lab=VREF}
C {lab_pin.sym} 200 600 0 0 {name=l74 lab=refn_b}
C {lab_pin.sym} 240 630 0 1 {name=l75 lab=TOP2N}
C {lab_pin.sym} 240 600 0 1 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MG2P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l77 lab=TOP2P}
C {lab_pin.sym} 420 600 0 0 {name=l78 lab=gndp}
C {lab_pin.sym} 460 630 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 460 600 0 1 {name=l80 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 600 0 0 {name=MG2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 1 {name=l81 lab=TOP2N}
C {lab_pin.sym} 640 600 0 0 {name=l82 lab=gndn}
C {lab_pin.sym} 680 630 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 680 600 0 1 {name=l84 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l85 lab=TOP2P}
C {lab_pin.sym} 860 600 0 0 {name=l86 lab=PHI1}
C {lab_pin.sym} 900 630 0 1 {name=l87 lab=TOP2N}
C {lab_pin.sym} 900 600 0 1 {name=l88 lab=VSSA}
C {capa.sym} 0 900 0 0 {name=Cwl_top1p m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 870 0 1 {name=l89 lab=TOP1P}
C {lab_pin.sym} 0 930 0 1 {name=l90 lab=VSSA}
C {capa.sym} 220 900 0 0 {name=Cwl_top1n m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 220 870 0 1 {name=l91 lab=TOP1N}
C {lab_pin.sym} 220 930 0 1 {name=l92 lab=VSSA}
C {capa.sym} 440 900 0 0 {name=Cwl_top2p m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 440 870 0 1 {name=l93 lab=TOP2P}
C {lab_pin.sym} 440 930 0 1 {name=l94 lab=VSSA}
C {capa.sym} 660 900 0 0 {name=Cwl_top2n m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 660 870 0 1 {name=l95 lab=TOP2N}
C {lab_pin.sym} 660 930 0 1 {name=l96 lab=VSSA}
C {capa.sym} 880 900 0 0 {name=Cwl_vref m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 880 870 0 1 {name=l97 lab=VREF}
C {lab_pin.sym} 880 930 0 1 {name=l98 lab=VSSA}
C {capa.sym} 1100 900 0 0 {name=Cwl_refp_b m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1100 870 0 1 {name=l99 lab=refp_b}
C {lab_pin.sym} 1100 930 0 1 {name=l100 lab=VSSA}
C {capa.sym} 1320 900 0 0 {name=Cwl_refn_b m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1320 870 0 1 {name=l101 lab=refn_b}
C {lab_pin.sym} 1320 930 0 1 {name=l102 lab=VSSA}
C {capa.sym} 1540 900 0 0 {name=Cwl_gndp m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1540 870 0 1 {name=l103 lab=gndp}
C {lab_pin.sym} 1540 930 0 1 {name=l104 lab=VSSA}
C {capa.sym} 1760 900 0 0 {name=Cwl_gndn m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1760 870 0 1 {name=l105 lab=gndn}
C {lab_pin.sym} 1760 930 0 1 {name=l106 lab=VSSA}

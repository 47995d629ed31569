v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 80 -400 0 0 {name=p2 lab=INN}
C {iopin.sym} 160 -400 0 0 {name=p3 lab=TOPP}
C {iopin.sym} 240 -400 0 0 {name=p4 lab=TOPN}
C {iopin.sym} 320 -400 0 0 {name=p5 lab=BOTP}
C {iopin.sym} 400 -400 0 0 {name=p6 lab=BOTN}
C {iopin.sym} 480 -400 0 0 {name=p7 lab=VGP}
C {iopin.sym} 560 -400 0 0 {name=p8 lab=VGN}
C {iopin.sym} 640 -400 0 0 {name=p9 lab=VCMI}
C {ipin.sym} 720 -400 0 0 {name=p10 lab=PHI1}
C {ipin.sym} 800 -400 0 0 {name=p11 lab=PHI1B}
C {ipin.sym} 880 -400 0 0 {name=p12 lab=PHI1E}
C {ipin.sym} 960 -400 0 0 {name=p13 lab=PHI1EB}
C {ipin.sym} 1040 -400 0 0 {name=p14 lab=PHI2}
C {ipin.sym} 1120 -400 0 0 {name=p15 lab=PHI2B}
C {ipin.sym} 1200 -400 0 0 {name=p16 lab=PHI2E}
C {ipin.sym} 1280 -400 0 0 {name=p17 lab=PHI2EB}
C {iopin.sym} 1360 -400 0 0 {name=p18 lab=VDDA}
C {iopin.sym} 1440 -400 0 0 {name=p19 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MINNP l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=TOPP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI1}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {L 2 um keeps 0.15 V overdrive up to 0.59 V at ss_cold} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 0 0 0 {name=MINPP l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=INP}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=PHI1B}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=TOPP}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=VDDA}
T {well on VDDA, so no junction on OTA1 is forward-biased; twice as wide to make up for the body effect above 0.57 V} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MBOTP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=BOTP}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=PHI1E}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=VCMI}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=VSSA}
T {L 1 um for a bottom-plate level up to 0.5 V at ss_cold} 380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MVGP l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=BOTP}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=PHI2E}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=VGP}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=VSSA}
T {matches the bottom-plate switch} 600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MINNN l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=TOPN}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=PHI1}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=INN}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=VSSA}
T {L 2 um keeps 0.15 V overdrive up to 0.59 V at ss_cold} 820 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MINPN l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=INN}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=PHI1B}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=TOPN}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=VDDA}
T {well on VDDA, so no junction on OTA1 is forward-biased; twice as wide to make up for the body effect above 0.57 V} 1040 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MBOTN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=BOTN}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=PHI1E}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=VCMI}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=VSSA}
T {L 1 um for a bottom-plate level up to 0.5 V at ss_cold} 1260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 0 0 0 {name=MVGN l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 1 {name=l29 lab=BOTN}
C {lab_pin.sym} 1520 0 0 0 {name=l30 lab=PHI2E}
C {lab_pin.sym} 1560 30 0 1 {name=l31 lab=VGN}
C {lab_pin.sym} 1560 0 0 1 {name=l32 lab=VSSA}
T {matches the bottom-plate switch} 1480 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 0 0 0 {name=MTOP l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -30 0 1 {name=l33 lab=TOPP}
C {lab_pin.sym} 1740 0 0 0 {name=l34 lab=PHI2}
C {lab_pin.sym} 1780 30 0 1 {name=l35 lab=TOPN}
C {lab_pin.sym} 1780 0 0 1 {name=l36 lab=VSSA}
T {shorts the top plates at mid-supply, 0.2 V overdrive at ss_cold; 16 um wide so that it adds no slow pole to OTA2's loop at 1.08 V and 85 C} 1700 -80 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cwl_topp m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 270 0 1 {name=l37 lab=TOPP}
C {lab_pin.sym} 0 330 0 1 {name=l38 lab=VSSA}
C {capa.sym} 220 300 0 0 {name=Cwl_topn m=1 value=15f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 220 270 0 1 {name=l39 lab=TOPN}
C {lab_pin.sym} 220 330 0 1 {name=l40 lab=VSSA}
C {capa.sym} 440 300 0 0 {name=Cwl_botp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 440 270 0 1 {name=l41 lab=BOTP}
C {lab_pin.sym} 440 330 0 1 {name=l42 lab=VSSA}
C {capa.sym} 660 300 0 0 {name=Cwl_botn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 660 270 0 1 {name=l43 lab=BOTN}
C {lab_pin.sym} 660 330 0 1 {name=l44 lab=VSSA}
C {capa.sym} 880 300 0 0 {name=Cwl_vgp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 880 270 0 1 {name=l45 lab=VGP}
C {lab_pin.sym} 880 330 0 1 {name=l46 lab=VSSA}
C {capa.sym} 1100 300 0 0 {name=Cwl_vgn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1100 270 0 1 {name=l47 lab=VGN}
C {lab_pin.sym} 1100 330 0 1 {name=l48 lab=VSSA}
C {capa.sym} 1320 300 0 0 {name=Cwl_phi1 m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1320 270 0 1 {name=l49 lab=PHI1}
C {lab_pin.sym} 1320 330 0 1 {name=l50 lab=VSSA}
C {capa.sym} 1540 300 0 0 {name=Cwl_phi1b m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1540 270 0 1 {name=l51 lab=PHI1B}
C {lab_pin.sym} 1540 330 0 1 {name=l52 lab=VSSA}
C {capa.sym} 1760 300 0 0 {name=Cwl_phi2e m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1760 270 0 1 {name=l53 lab=PHI2E}
C {lab_pin.sym} 1760 330 0 1 {name=l54 lab=VSSA}
C {capa.sym} 1980 300 0 0 {name=Cwl_phi1e m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1980 270 0 1 {name=l55 lab=PHI1E}
C {lab_pin.sym} 1980 330 0 1 {name=l56 lab=VSSA}

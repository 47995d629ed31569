v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=BOTP}
C {iopin.sym} 80 -400 0 0 {name=p2 lab=BOTN}
C {iopin.sym} 160 -400 0 0 {name=p3 lab=VGP}
C {iopin.sym} 240 -400 0 0 {name=p4 lab=VGN}
C {iopin.sym} 320 -400 0 0 {name=p5 lab=VCMI}
C {ipin.sym} 400 -400 0 0 {name=p6 lab=PHI1E}
C {ipin.sym} 480 -400 0 0 {name=p7 lab=PHI1EB}
C {ipin.sym} 560 -400 0 0 {name=p8 lab=PHI2E}
C {ipin.sym} 640 -400 0 0 {name=p9 lab=PHI2EB}
C {iopin.sym} 720 -400 0 0 {name=p10 lab=VDDA}
C {iopin.sym} 800 -400 0 0 {name=p11 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MBOTP l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=BOTP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PHI1E}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VCMI}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {90 ohm at ss_cold near 0.3 V, Cs1 settles 0.01 % in 20 ns} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MVGP l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=BOTP}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=PHI2E}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=VGP}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=VSSA}
T {same as the bottom-plate switch, keeps both sides matched} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MBOTN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=BOTN}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=PHI1E}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=VCMI}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=VSSA}
T {90 ohm at ss_cold near 0.3 V, Cs1 settles 0.01 % in 20 ns} 380 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MVGN l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=BOTN}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=PHI2E}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=VGN}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=VSSA}
T {same as the bottom-plate switch, keeps both sides matched} 600 -80 0 0 0.2 0.2 {}
C {capa.sym} 0 300 0 0 {name=Cwl_botp m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=BOTP}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=VSSA}
C {capa.sym} 220 300 0 0 {name=Cwl_botn m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 220 270 0 1 {name=l19 lab=BOTN}
C {lab_pin.sym} 220 330 0 1 {name=l20 lab=VSSA}
C {capa.sym} 440 300 0 0 {name=Cwl_vgp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 440 270 0 1 {name=l21 lab=VGP}
C {lab_pin.sym} 440 330 0 1 {name=l22 lab=VSSA}
C {capa.sym} 660 300 0 0 {name=Cwl_vgn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 660 270 0 1 {name=l23 lab=VGN}
C {lab_pin.sym} 660 330 0 1 {name=l24 lab=VSSA}
C {capa.sym} 880 300 0 0 {name=Cwl_phi1e m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 880 270 0 1 {name=l25 lab=PHI1E}
C {lab_pin.sym} 880 330 0 1 {name=l26 lab=VSSA}
C {capa.sym} 1100 300 0 0 {name=Cwl_phi2e m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1100 270 0 1 {name=l27 lab=PHI2E}
C {lab_pin.sym} 1100 330 0 1 {name=l28 lab=VSSA}

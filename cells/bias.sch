v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=IBIAS}
C {ipin.sym} 100 -400 0 0 {name=p2 lab=PD}
C {ipin.sym} 200 -400 0 0 {name=p3 lab=PDB}
C {ipin.sym} 300 -400 0 0 {name=p4 lab=VREF}
C {iopin.sym} 400 -400 0 0 {name=p5 lab=BIAS1}
C {iopin.sym} 500 -400 0 0 {name=p6 lab=BIAS2}
C {opin.sym} 600 -400 0 0 {name=p7 lab=VCMI1}
C {opin.sym} 700 -400 0 0 {name=p8 lab=VCMI2}
C {opin.sym} 800 -400 0 0 {name=p9 lab=VCMO}
C {iopin.sym} 900 -400 0 0 {name=p10 lab=VDDA}
C {iopin.sym} 1000 -400 0 0 {name=p11 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PDB}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSA}
T {input switch, Vgs above 0.5 V at ss_cold} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MREF l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=NB}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSSA}
T {reference diode 10 uA, long for matching} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MOUT1 l=2u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=BIAS1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSSA}
T {BIAS1 10 uA to OTA1} 740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MOUT2 l=2u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=BIAS2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
T {BIAS2 5 uA to OTA2} 1140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MDUMP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=IBIAS}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSSA}
T {takes the bench current in power-down} 1540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MPDNB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=NB}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=VSSA}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSSA}
T {parks the mirror gate} 1940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MTOP l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l25 lab=RTOP}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDDA}
T {string switch, 2 mV drop at 40 uA} 2340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 0 0 0 {name=R1 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -30 0 1 {name=l29 lab=RTOP}
C {lab_pin.sym} 2800 30 0 1 {name=l30 lab=R11}
T {12 equal rhigh units of 2.4 kohm, 40 uA at tt, because stage 1 switches 8 pF of bottom plates onto VCMI1 every clock and a 10 uA string let VCMI1 and VCMO drift for tens of clocks after wake-up} 2740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 300 0 0 {name=R2 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l31 lab=R11}
C {lab_pin.sym} 0 330 0 1 {name=l32 lab=R10}
C {sg13g2_pr/rhigh.sym} 400 300 0 0 {name=R3 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 270 0 1 {name=l33 lab=R10}
C {lab_pin.sym} 400 330 0 1 {name=l34 lab=R9}
C {sg13g2_pr/rhigh.sym} 800 300 0 0 {name=R4 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 270 0 1 {name=l35 lab=R9}
C {lab_pin.sym} 800 330 0 1 {name=l36 lab=R8}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=R5 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 1 {name=l37 lab=R8}
C {lab_pin.sym} 1200 330 0 1 {name=l38 lab=R7}
C {sg13g2_pr/rhigh.sym} 1600 300 0 0 {name=R6 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l39 lab=R7}
C {lab_pin.sym} 1600 330 0 1 {name=l40 lab=VCMO}
C {sg13g2_pr/rhigh.sym} 2000 300 0 0 {name=R7 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 270 0 1 {name=l41 lab=VCMO}
C {lab_pin.sym} 2000 330 0 1 {name=l42 lab=R5}
C {sg13g2_pr/rhigh.sym} 2400 300 0 0 {name=R8 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 270 0 1 {name=l43 lab=R5}
C {lab_pin.sym} 2400 330 0 1 {name=l44 lab=R4}
C {sg13g2_pr/rhigh.sym} 2800 300 0 0 {name=R9 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 1 {name=l45 lab=R4}
C {lab_pin.sym} 2800 330 0 1 {name=l46 lab=VCMI1}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R10 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l47 lab=VCMI1}
C {lab_pin.sym} 0 630 0 1 {name=l48 lab=R2}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=R11 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l49 lab=R2}
C {lab_pin.sym} 400 630 0 1 {name=l50 lab=R1}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=R12 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l51 lab=R1}
C {lab_pin.sym} 800 630 0 1 {name=l52 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CD1A model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l53 lab=VCMI1}
C {lab_pin.sym} 1200 630 0 1 {name=l54 lab=VSSA}
T {3.75 pF units, bottom plates of stage 1} 1140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CD1B model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l55 lab=VCMI1}
C {lab_pin.sym} 1600 630 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CD2 model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l57 lab=VCMI2}
C {lab_pin.sym} 2000 630 0 1 {name=l58 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CDOA model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l59 lab=VCMO}
C {lab_pin.sym} 2400 630 0 1 {name=l60 lab=VSSA}
T {CMFB references of both OTAs} 2340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 600 0 0 {name=CDOB model=cap_cmim w=50u l=50u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 570 0 1 {name=l61 lab=VCMO}
C {lab_pin.sym} 2800 630 0 1 {name=l62 lab=VSSA}
C {capa.sym} 0 900 0 0 {name=Cwl_vref m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 870 0 1 {name=l63 lab=VREF}
C {lab_pin.sym} 0 930 0 1 {name=l64 lab=VSSA}
C {capa.sym} 400 900 0 0 {name=Cwl_vcmi1 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 870 0 1 {name=l65 lab=VCMI1}
C {lab_pin.sym} 400 930 0 1 {name=l66 lab=VSSA}
C {capa.sym} 800 900 0 0 {name=Cwl_vcmi2 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 870 0 1 {name=l67 lab=VCMI2}
C {lab_pin.sym} 800 930 0 1 {name=l68 lab=VSSA}
C {capa.sym} 1200 900 0 0 {name=Cwl_vcmo m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 870 0 1 {name=l69 lab=VCMO}
C {lab_pin.sym} 1200 930 0 1 {name=l70 lab=VSSA}
C {capa.sym} 1600 900 0 0 {name=Cwl_bias1 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 870 0 1 {name=l71 lab=BIAS1}
C {lab_pin.sym} 1600 930 0 1 {name=l72 lab=VSSA}
C {capa.sym} 2000 900 0 0 {name=Cwl_bias2 m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2000 870 0 1 {name=l73 lab=BIAS2}
C {lab_pin.sym} 2000 930 0 1 {name=l74 lab=VSSA}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=R13 w=4u l=7u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 1 {name=l75 lab=VCMI1}
C {lab_pin.sym} 0 1230 0 1 {name=l76 lab=VCMI2}
T {VCMI2 is fed from VCMI1 through one unit, so both input pairs sit near 0.3 V and each stage keeps its own decoupling} -60 1120 0 0 0.2 0.2 {}

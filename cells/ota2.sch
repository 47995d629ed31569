v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 100 -400 0 0 {name=p2 lab=INN}
C {opin.sym} 200 -400 0 0 {name=p3 lab=OUTP}
C {opin.sym} 300 -400 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 400 -400 0 0 {name=p5 lab=VCMO}
C {ipin.sym} 450 -400 0 0 {name=p17 lab=VCMI}
C {ipin.sym} 500 -400 0 0 {name=p6 lab=PHI1}
C {ipin.sym} 600 -400 0 0 {name=p7 lab=PHI1B}
C {ipin.sym} 700 -400 0 0 {name=p8 lab=PHI2}
C {ipin.sym} 800 -400 0 0 {name=p9 lab=PHI2B}
C {ipin.sym} 900 -400 0 0 {name=p10 lab=RST}
C {ipin.sym} 1000 -400 0 0 {name=p11 lab=RSTB}
C {iopin.sym} 1100 -400 0 0 {name=p12 lab=IBIAS}
C {ipin.sym} 1200 -400 0 0 {name=p13 lab=PD}
C {ipin.sym} 1300 -400 0 0 {name=p14 lab=PDB}
C {iopin.sym} 1400 -400 0 0 {name=p15 lab=VDDA}
C {iopin.sym} 1500 -400 0 0 {name=p16 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTAIL l=2u w=96u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {tail 24 uA} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MINP l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=FN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=TAIL}
T {input pair in weak inversion, noise shaped by stage 1} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MINN l=0.5u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSBP l=4u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=FP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
T {sinks 25 uA each side with the CMFB part, 1.5 um fingers like the VBN diode, 4 um long for output resistance} 1140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSCP l=4u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=FP}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=CMC}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSSA}
T {CMFB fifth of the sink, small so that its gate area on CMC lets the SC-CMFB settle within the reset} 1540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNCP l=2u w=15.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VBNC}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=FP}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSSA}
T {cascode 13 uA} 1940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPCP l=1u w=26u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=SP}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDDA}
T {cascode 13 uA, low Vsd for swing} 2340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPSP l=2u w=52u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 lab=SP}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDDA}
T {source 13 uA} 2740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSBN l=4u w=24u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=FN}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MSCN l=4u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=FN}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=CMC}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNCN l=2u w=15.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=FN}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPCN l=1u w=26u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=SN}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPSN l=2u w=52u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l49 lab=SN}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1620 270 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MBP l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l53 lab=IBIAS}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 2020 270 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=VDDA}
T {IBIAS diode, 5 uA from the bias cell} 1940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MB1 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l57 lab=VBN}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 2420 270 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=VDDA}
T {VBN branch 5 uA, 1:1 with the IBIAS diode, so the CMFB part of each sink balances at CMC = VBN} 2340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MBN l=4u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l61 lab=VBN}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 2820 330 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=VSSA}
T {sink density, same fingers and length as the sinks} 2740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MB2 l=2u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=VBNC}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MBNC l=6u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l69 lab=VBNC}
C {lab_pin.sym} 380 600 0 0 {name=l70 lab=VBNC}
C {lab_pin.sym} 420 630 0 1 {name=l71 lab=VSSA}
C {lab_pin.sym} 420 600 0 1 {name=l72 lab=VSSA}
T {long diode sets the sink Vds under the cascode; 0.85 um wide so that the cascode keeps 110 mV at 1.08 V and 85 C and the sinks 47 mV when cold} 340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MB3 l=4u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=VBPC}
C {lab_pin.sym} 780 600 0 0 {name=l74 lab=VBN}
C {lab_pin.sym} 820 630 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 820 600 0 1 {name=l76 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MBPC l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l77 lab=VBPC}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=VBPC}
C {lab_pin.sym} 1220 570 0 1 {name=l79 lab=VDDA}
C {lab_pin.sym} 1220 600 0 1 {name=l80 lab=VDDA}
T {weak diode at 5 uA sets the source Vsd above the cascode, 1.5 um long for 100 mV of margin} 1140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=CCP model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 1 {name=l81 lab=OUTP}
C {lab_pin.sym} 1600 630 0 1 {name=l82 lab=CMC}
T {CMFB sense 0.22 pF} 1540 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 600 0 0 {name=CCN model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l83 lab=OUTN}
C {lab_pin.sym} 2000 630 0 1 {name=l84 lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 2400 600 0 0 {name=CSP model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 570 0 1 {name=l85 lab=CTP}
C {lab_pin.sym} 2400 630 0 1 {name=l86 lab=CBP}
T {CMFB sample 74 fF, a third of the sense cap} 2340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 600 0 0 {name=MSW1TPN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 570 0 1 {name=l87 lab=CTP}
C {lab_pin.sym} 2780 600 0 0 {name=l88 lab=PHI1}
C {lab_pin.sym} 2820 630 0 1 {name=l89 lab=VCMO}
C {lab_pin.sym} 2820 600 0 1 {name=l90 lab=VSSA}
T {CMFB switches pass mid-supply, NMOS 2 um long for 0.16 V overdrive at ss_cold, W doubled to keep Ron} 2740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MSW1TPP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l91 lab=CTP}
C {lab_pin.sym} -20 900 0 0 {name=l92 lab=PHI1B}
C {lab_pin.sym} 20 870 0 1 {name=l93 lab=VCMO}
C {lab_pin.sym} 20 900 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MSW1BPN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l95 lab=CBP}
C {lab_pin.sym} 380 900 0 0 {name=l96 lab=PHI1}
C {lab_pin.sym} 420 930 0 1 {name=l97 lab=VBN}
C {lab_pin.sym} 420 900 0 1 {name=l98 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MSW1BPP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l99 lab=CBP}
C {lab_pin.sym} 780 900 0 0 {name=l100 lab=PHI1B}
C {lab_pin.sym} 820 870 0 1 {name=l101 lab=VBN}
C {lab_pin.sym} 820 900 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MSW2TPN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l103 lab=CTP}
C {lab_pin.sym} 1180 900 0 0 {name=l104 lab=PHI2}
C {lab_pin.sym} 1220 930 0 1 {name=l105 lab=OUTP}
C {lab_pin.sym} 1220 900 0 1 {name=l106 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MSW2TPP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l107 lab=CTP}
C {lab_pin.sym} 1580 900 0 0 {name=l108 lab=PHI2B}
C {lab_pin.sym} 1620 870 0 1 {name=l109 lab=OUTP}
C {lab_pin.sym} 1620 900 0 1 {name=l110 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=MSW2BPN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l111 lab=CBP}
C {lab_pin.sym} 1980 900 0 0 {name=l112 lab=PHI2}
C {lab_pin.sym} 2020 930 0 1 {name=l113 lab=CMC}
C {lab_pin.sym} 2020 900 0 1 {name=l114 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MSW2BPP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 930 0 1 {name=l115 lab=CBP}
C {lab_pin.sym} 2380 900 0 0 {name=l116 lab=PHI2B}
C {lab_pin.sym} 2420 870 0 1 {name=l117 lab=CMC}
C {lab_pin.sym} 2420 900 0 1 {name=l118 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=CSN model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 1 {name=l119 lab=CTN}
C {lab_pin.sym} 2800 930 0 1 {name=l120 lab=CBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSW1TNN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l121 lab=CTN}
C {lab_pin.sym} -20 1200 0 0 {name=l122 lab=PHI1}
C {lab_pin.sym} 20 1230 0 1 {name=l123 lab=VCMO}
C {lab_pin.sym} 20 1200 0 1 {name=l124 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MSW1TNP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l125 lab=CTN}
C {lab_pin.sym} 380 1200 0 0 {name=l126 lab=PHI1B}
C {lab_pin.sym} 420 1170 0 1 {name=l127 lab=VCMO}
C {lab_pin.sym} 420 1200 0 1 {name=l128 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=MSW1BNN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l129 lab=CBN}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=PHI1}
C {lab_pin.sym} 820 1230 0 1 {name=l131 lab=VBN}
C {lab_pin.sym} 820 1200 0 1 {name=l132 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MSW1BNP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l133 lab=CBN}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=PHI1B}
C {lab_pin.sym} 1220 1170 0 1 {name=l135 lab=VBN}
C {lab_pin.sym} 1220 1200 0 1 {name=l136 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1200 0 0 {name=MSW2TNN l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l137 lab=CTN}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=PHI2}
C {lab_pin.sym} 1620 1230 0 1 {name=l139 lab=OUTN}
C {lab_pin.sym} 1620 1200 0 1 {name=l140 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1200 0 0 {name=MSW2TNP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l141 lab=CTN}
C {lab_pin.sym} 1980 1200 0 0 {name=l142 lab=PHI2B}
C {lab_pin.sym} 2020 1170 0 1 {name=l143 lab=OUTN}
C {lab_pin.sym} 2020 1200 0 1 {name=l144 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=MSW2BNN l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 1 {name=l145 lab=CBN}
C {lab_pin.sym} 2380 1200 0 0 {name=l146 lab=PHI2}
C {lab_pin.sym} 2420 1230 0 1 {name=l147 lab=CMC}
C {lab_pin.sym} 2420 1200 0 1 {name=l148 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=MSW2BNP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1230 0 1 {name=l149 lab=CBN}
C {lab_pin.sym} 2780 1200 0 0 {name=l150 lab=PHI2B}
C {lab_pin.sym} 2820 1170 0 1 {name=l151 lab=CMC}
C {lab_pin.sym} 2820 1200 0 1 {name=l152 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MRON l=2u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1470 0 1 {name=l153 lab=OUTP}
C {lab_pin.sym} -20 1500 0 0 {name=l154 lab=RST}
C {lab_pin.sym} 20 1530 0 1 {name=l155 lab=OUTN}
C {lab_pin.sym} 20 1500 0 1 {name=l156 lab=VSSA}
T {reset passes mid-supply and 0.3 V, long L; wide enough to swallow the DAC charge on 2 pF within a phase} -60 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MROP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l157 lab=OUTP}
C {lab_pin.sym} 380 1500 0 0 {name=l158 lab=RSTB}
C {lab_pin.sym} 420 1470 0 1 {name=l159 lab=OUTN}
C {lab_pin.sym} 420 1500 0 1 {name=l160 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MRIN l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l161 lab=INP}
C {lab_pin.sym} 780 1500 0 0 {name=l162 lab=RST}
C {lab_pin.sym} 820 1530 0 1 {name=l163 lab=INN}
C {lab_pin.sym} 820 1500 0 1 {name=l164 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MRIP l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l165 lab=INP}
C {lab_pin.sym} 1180 1500 0 0 {name=l166 lab=RSTB}
C {lab_pin.sym} 1220 1470 0 1 {name=l167 lab=INN}
C {lab_pin.sym} 1220 1500 0 1 {name=l168 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MPDVBN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l169 lab=VBN}
C {lab_pin.sym} 1580 1500 0 0 {name=l170 lab=PD}
C {lab_pin.sym} 1620 1530 0 1 {name=l171 lab=VSSA}
C {lab_pin.sym} 1620 1500 0 1 {name=l172 lab=VSSA}
T {power-down pull-downs, small and long} 1540 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MPDCMC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1470 0 1 {name=l173 lab=CMC}
C {lab_pin.sym} 1980 1500 0 0 {name=l174 lab=PD}
C {lab_pin.sym} 2020 1530 0 1 {name=l175 lab=VSSA}
C {lab_pin.sym} 2020 1500 0 1 {name=l176 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MPDFP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l177 lab=FP}
C {lab_pin.sym} 2380 1500 0 0 {name=l178 lab=PD}
C {lab_pin.sym} 2420 1530 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 2420 1500 0 1 {name=l180 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1500 0 0 {name=MPDFN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l181 lab=FN}
C {lab_pin.sym} 2780 1500 0 0 {name=l182 lab=PD}
C {lab_pin.sym} 2820 1530 0 1 {name=l183 lab=VSSA}
C {lab_pin.sym} 2820 1500 0 1 {name=l184 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MPDOUTP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l185 lab=OUTP}
C {lab_pin.sym} -20 1800 0 0 {name=l186 lab=PD}
C {lab_pin.sym} 20 1830 0 1 {name=l187 lab=VSSA}
C {lab_pin.sym} 20 1800 0 1 {name=l188 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1800 0 0 {name=MPDOUTN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1770 0 1 {name=l189 lab=OUTN}
C {lab_pin.sym} 380 1800 0 0 {name=l190 lab=PD}
C {lab_pin.sym} 420 1830 0 1 {name=l191 lab=VSSA}
C {lab_pin.sym} 420 1800 0 1 {name=l192 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MPDINP l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l193 lab=INP}
C {lab_pin.sym} 780 1800 0 0 {name=l194 lab=PD}
C {lab_pin.sym} 820 1830 0 1 {name=l195 lab=VSSA}
C {lab_pin.sym} 820 1800 0 1 {name=l196 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=MPDINN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l197 lab=INN}
C {lab_pin.sym} 1180 1800 0 0 {name=l198 lab=PD}
C {lab_pin.sym} 1220 1830 0 1 {name=l199 lab=VSSA}
C {lab_pin.sym} 1220 1800 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MPDTAIL l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l201 lab=TAIL}
C {lab_pin.sym} 1580 1800 0 0 {name=l202 lab=PD}
C {lab_pin.sym} 1620 1830 0 1 {name=l203 lab=VSSA}
C {lab_pin.sym} 1620 1800 0 1 {name=l204 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1800 0 0 {name=MPDVBNC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1770 0 1 {name=l205 lab=VBNC}
C {lab_pin.sym} 1980 1800 0 0 {name=l206 lab=PD}
C {lab_pin.sym} 2020 1830 0 1 {name=l207 lab=VSSA}
C {lab_pin.sym} 2020 1800 0 1 {name=l208 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1800 0 0 {name=MPUIBIAS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1830 0 1 {name=l209 lab=IBIAS}
C {lab_pin.sym} 2380 1800 0 0 {name=l210 lab=PDB}
C {lab_pin.sym} 2420 1770 0 1 {name=l211 lab=VDDA}
C {lab_pin.sym} 2420 1800 0 1 {name=l212 lab=VDDA}
T {power-down pull-ups} 2340 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1800 0 0 {name=MPUVBPC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1830 0 1 {name=l213 lab=VBPC}
C {lab_pin.sym} 2780 1800 0 0 {name=l214 lab=PDB}
C {lab_pin.sym} 2820 1770 0 1 {name=l215 lab=VDDA}
C {lab_pin.sym} 2820 1800 0 1 {name=l216 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPUSP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l217 lab=SP}
C {lab_pin.sym} -20 2100 0 0 {name=l218 lab=PDB}
C {lab_pin.sym} 20 2070 0 1 {name=l219 lab=VDDA}
C {lab_pin.sym} 20 2100 0 1 {name=l220 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MPUSN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l221 lab=SN}
C {lab_pin.sym} 380 2100 0 0 {name=l222 lab=PDB}
C {lab_pin.sym} 420 2070 0 1 {name=l223 lab=VDDA}
C {lab_pin.sym} 420 2100 0 1 {name=l224 lab=VDDA}
C {capa.sym} 800 2100 0 0 {name=Cwl_outp m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 2070 0 1 {name=l225 lab=OUTP}
C {lab_pin.sym} 800 2130 0 1 {name=l226 lab=VSSA}
C {capa.sym} 1200 2100 0 0 {name=Cwl_outn m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 2070 0 1 {name=l227 lab=OUTN}
C {lab_pin.sym} 1200 2130 0 1 {name=l228 lab=VSSA}
C {capa.sym} 1600 2100 0 0 {name=Cwl_inp m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 2070 0 1 {name=l229 lab=INP}
C {lab_pin.sym} 1600 2130 0 1 {name=l230 lab=VSSA}
C {capa.sym} 2000 2100 0 0 {name=Cwl_inn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2000 2070 0 1 {name=l231 lab=INN}
C {lab_pin.sym} 2000 2130 0 1 {name=l232 lab=VSSA}
C {capa.sym} 2400 2100 0 0 {name=Cwl_cmc m=1 value=5f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2400 2070 0 1 {name=l233 lab=CMC}
C {lab_pin.sym} 2400 2130 0 1 {name=l234 lab=VSSA}
T {input pull-downs 2 um long, because their leakage lands on the virtual grounds} 740 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2600 0 0 {name=MRCP l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l301 lab=INP}
C {lab_pin.sym} -20 2600 0 0 {name=l302 lab=RST}
C {lab_pin.sym} 20 2630 0 1 {name=l303 lab=VCMI}
C {lab_pin.sym} 20 2600 0 1 {name=l304 lab=VSSA}
T {reset holds the input common mode at the bottom-plate level, as in operation} -60 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2600 0 0 {name=MRCN l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l305 lab=INN}
C {lab_pin.sym} 380 2600 0 0 {name=l306 lab=RST}
C {lab_pin.sym} 420 2630 0 1 {name=l307 lab=VCMI}
C {lab_pin.sym} 420 2600 0 1 {name=l308 lab=VSSA}

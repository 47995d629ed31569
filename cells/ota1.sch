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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MTAIL l=2u w=800u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
T {tail 200 uA, 20 units of the IBIAS diode} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MINP l=0.5u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=FN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=TAIL}
T {input 400 um2 for 1/f noise, 0.5 um long so that the same gate area gives more gm per current, for 30 MHz of loop unity gain at 85 C with the largest capacitors; 40 fingers, because 80 stalled the wake-up deck at ff_hot} 340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MINN l=0.5u w=800u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=FP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=TAIL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MSBP l=4u w=265u ng=53 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=FP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VSSA}
T {sinks 200 uA each side with the CMFB part, L 4 um for gain and flicker, 265 um so that the CMFB part balances near CMC = VBN} 1140 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MSCP l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=FP}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=CMC}
C {lab_pin.sym} 1620 30 0 1 {name=l19 lab=VSSA}
C {lab_pin.sym} 1620 0 0 1 {name=l20 lab=VSSA}
T {CMFB eighth of the sink, small so that its gate area on CMC lets the SC-CMFB settle within the reset} 1540 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNCP l=0.5u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=OUTP}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=VBNCP}
C {lab_pin.sym} 2020 30 0 1 {name=l23 lab=FP}
C {lab_pin.sym} 2020 0 0 1 {name=l24 lab=VSSA}
T {boosted cascode 100 uA, L 0.5 um lowers Vt and Vgs so the booster output device stays saturated} 1940 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPCP l=1u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l25 lab=OUTP}
C {lab_pin.sym} 2380 0 0 0 {name=l26 lab=VBPC}
C {lab_pin.sym} 2420 -30 0 1 {name=l27 lab=SP}
C {lab_pin.sym} 2420 0 0 1 {name=l28 lab=VDDA}
T {cascode 100 uA, low Vsd for swing} 2340 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MPSP l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 30 0 1 {name=l29 lab=SP}
C {lab_pin.sym} 2780 0 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 2820 -30 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 2820 0 0 1 {name=l32 lab=VDDA}
T {source 100 uA, 10 units of the IBIAS diode} 2740 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MSBN l=4u w=265u ng=53 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=FN}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=VBN}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MSCN l=4u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=FN}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=CMC}
C {lab_pin.sym} 420 330 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNCN l=0.5u w=240u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=OUTN}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=VBNCN}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=FN}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPCN l=1u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=SN}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPSN l=2u w=400u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l49 lab=SN}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 1620 270 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 300 0 0 {name=MBP l=2u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l53 lab=IBIAS}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 2020 270 0 1 {name=l55 lab=VDDA}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=VDDA}
T {IBIAS diode, 10 uA from the bias cell} 1940 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MB1 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l57 lab=VBN}
C {lab_pin.sym} 2380 300 0 0 {name=l58 lab=IBIAS}
C {lab_pin.sym} 2420 270 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 2420 300 0 1 {name=l60 lab=VDDA}
T {bias branch mirrors} 2340 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MBN l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l61 lab=VBN}
C {lab_pin.sym} 2780 300 0 0 {name=l62 lab=VBN}
C {lab_pin.sym} 2820 330 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 2820 300 0 1 {name=l64 lab=VSSA}
T {sink density, same L as the sinks} 2740 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MB2 l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l65 lab=VFP}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=IBIAS}
C {lab_pin.sym} 20 570 0 1 {name=l67 lab=VDDA}
C {lab_pin.sym} 20 600 0 1 {name=l68 lab=VDDA}
C {sg13g2_pr/rppd.sym} 400 600 0 0 {name=RFP w=0.5u l=106u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l69 lab=VFP}
C {lab_pin.sym} 400 630 0 1 {name=l70 lab=VSSA}
T {folding-node target 0.26 V at 5 uA, rppd because rhigh spreads it too widely over the corners} 340 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MGTP l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 630 0 1 {name=l71 lab=GTP}
C {lab_pin.sym} 780 600 0 0 {name=l72 lab=IBIAS}
C {lab_pin.sym} 820 570 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 820 600 0 1 {name=l74 lab=VDDA}
T {booster tail 5 uA} 740 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MGRP l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l75 lab=GDP}
C {lab_pin.sym} 1180 600 0 0 {name=l76 lab=VFP}
C {lab_pin.sym} 1220 570 0 1 {name=l77 lab=GTP}
C {lab_pin.sym} 1220 600 0 1 {name=l78 lab=VDDA}
T {booster pair holds the folding node at VFP, narrow for Vsg and wells on VDDA for a higher Vt, so MGFP keeps 50 mV above the cascode Vgs} 1140 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MGFP l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 630 0 1 {name=l79 lab=VBNCP}
C {lab_pin.sym} 1580 600 0 0 {name=l80 lab=FP}
C {lab_pin.sym} 1620 570 0 1 {name=l81 lab=GTP}
C {lab_pin.sym} 1620 600 0 1 {name=l82 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MGDP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l83 lab=GDP}
C {lab_pin.sym} 1980 600 0 0 {name=l84 lab=GDP}
C {lab_pin.sym} 2020 630 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 2020 600 0 1 {name=l86 lab=VSSA}
T {booster mirror, L 2 um for flicker, small to keep its pole above the loop unity gain} 1940 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=MGOP l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 570 0 1 {name=l87 lab=VBNCP}
C {lab_pin.sym} 2380 600 0 0 {name=l88 lab=GDP}
C {lab_pin.sym} 2420 630 0 1 {name=l89 lab=VSSA}
C {lab_pin.sym} 2420 600 0 1 {name=l90 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=MGTN l=2u w=20u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 630 0 1 {name=l91 lab=GTN}
C {lab_pin.sym} 2780 600 0 0 {name=l92 lab=IBIAS}
C {lab_pin.sym} 2820 570 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 2820 600 0 1 {name=l94 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MGRN l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l95 lab=GDN}
C {lab_pin.sym} -20 900 0 0 {name=l96 lab=VFP}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=GTN}
C {lab_pin.sym} 20 900 0 1 {name=l98 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MGFN l=1u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l99 lab=VBNCN}
C {lab_pin.sym} 380 900 0 0 {name=l100 lab=FN}
C {lab_pin.sym} 420 870 0 1 {name=l101 lab=GTN}
C {lab_pin.sym} 420 900 0 1 {name=l102 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MGDN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l103 lab=GDN}
C {lab_pin.sym} 780 900 0 0 {name=l104 lab=GDN}
C {lab_pin.sym} 820 930 0 1 {name=l105 lab=VSSA}
C {lab_pin.sym} 820 900 0 1 {name=l106 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MGON l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l107 lab=VBNCN}
C {lab_pin.sym} 1180 900 0 0 {name=l108 lab=GDN}
C {lab_pin.sym} 1220 930 0 1 {name=l109 lab=VSSA}
C {lab_pin.sym} 1220 900 0 1 {name=l110 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=MB3 l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l111 lab=VBPC}
C {lab_pin.sym} 1580 900 0 0 {name=l112 lab=VBN}
C {lab_pin.sym} 1620 930 0 1 {name=l113 lab=VSSA}
C {lab_pin.sym} 1620 900 0 1 {name=l114 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MBPC l=1.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l115 lab=VBPC}
C {lab_pin.sym} 1980 900 0 0 {name=l116 lab=VBPC}
C {lab_pin.sym} 2020 870 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 2020 900 0 1 {name=l118 lab=VDDA}
T {weak diode, Vsg high enough to leave the PMOS sources 50 mV of margin} 1940 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 900 0 0 {name=CCP model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 870 0 1 {name=l119 lab=OUTP}
C {lab_pin.sym} 2400 930 0 1 {name=l120 lab=CMC}
T {CMFB sense 0.6 pF} 2340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2800 900 0 0 {name=CCN model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2800 870 0 1 {name=l121 lab=OUTN}
C {lab_pin.sym} 2800 930 0 1 {name=l122 lab=CMC}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CSP model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l123 lab=CTP}
C {lab_pin.sym} 0 1230 0 1 {name=l124 lab=CBP}
T {CMFB sample 0.15 pF, a quarter of the sense cap} -60 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=MSW1TPN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1170 0 1 {name=l125 lab=CTP}
C {lab_pin.sym} 380 1200 0 0 {name=l126 lab=PHI1}
C {lab_pin.sym} 420 1230 0 1 {name=l127 lab=VCMO}
C {lab_pin.sym} 420 1200 0 1 {name=l128 lab=VSSA}
T {CMFB switches pass mid-supply, NMOS 2 um long for 0.16 V overdrive at ss_cold, W doubled to keep Ron} 340 1120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MSW1TPP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1230 0 1 {name=l129 lab=CTP}
C {lab_pin.sym} 780 1200 0 0 {name=l130 lab=PHI1B}
C {lab_pin.sym} 820 1170 0 1 {name=l131 lab=VCMO}
C {lab_pin.sym} 820 1200 0 1 {name=l132 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MSW1BPN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l133 lab=CBP}
C {lab_pin.sym} 1180 1200 0 0 {name=l134 lab=PHI1}
C {lab_pin.sym} 1220 1230 0 1 {name=l135 lab=VBN}
C {lab_pin.sym} 1220 1200 0 1 {name=l136 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MSW1BPP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 1 {name=l137 lab=CBP}
C {lab_pin.sym} 1580 1200 0 0 {name=l138 lab=PHI1B}
C {lab_pin.sym} 1620 1170 0 1 {name=l139 lab=VBN}
C {lab_pin.sym} 1620 1200 0 1 {name=l140 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=MSW2TPN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l141 lab=CTP}
C {lab_pin.sym} 1980 1200 0 0 {name=l142 lab=PHI2}
C {lab_pin.sym} 2020 1230 0 1 {name=l143 lab=OUTP}
C {lab_pin.sym} 2020 1200 0 1 {name=l144 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1200 0 0 {name=MSW2TPP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1230 0 1 {name=l145 lab=CTP}
C {lab_pin.sym} 2380 1200 0 0 {name=l146 lab=PHI2B}
C {lab_pin.sym} 2420 1170 0 1 {name=l147 lab=OUTP}
C {lab_pin.sym} 2420 1200 0 1 {name=l148 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1200 0 0 {name=MSW2BPN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1170 0 1 {name=l149 lab=CBP}
C {lab_pin.sym} 2780 1200 0 0 {name=l150 lab=PHI2}
C {lab_pin.sym} 2820 1230 0 1 {name=l151 lab=CMC}
C {lab_pin.sym} 2820 1200 0 1 {name=l152 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MSW2BPP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l153 lab=CBP}
C {lab_pin.sym} -20 1500 0 0 {name=l154 lab=PHI2B}
C {lab_pin.sym} 20 1470 0 1 {name=l155 lab=CMC}
C {lab_pin.sym} 20 1500 0 1 {name=l156 lab=VDDA}
C {sg13g2_pr/cap_cmim.sym} 400 1500 0 0 {name=CSN model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 1 {name=l157 lab=CTN}
C {lab_pin.sym} 400 1530 0 1 {name=l158 lab=CBN}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=MSW1TNN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l159 lab=CTN}
C {lab_pin.sym} 780 1500 0 0 {name=l160 lab=PHI1}
C {lab_pin.sym} 820 1530 0 1 {name=l161 lab=VCMO}
C {lab_pin.sym} 820 1500 0 1 {name=l162 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MSW1TNP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l163 lab=CTN}
C {lab_pin.sym} 1180 1500 0 0 {name=l164 lab=PHI1B}
C {lab_pin.sym} 1220 1470 0 1 {name=l165 lab=VCMO}
C {lab_pin.sym} 1220 1500 0 1 {name=l166 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MSW1BNN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l167 lab=CBN}
C {lab_pin.sym} 1580 1500 0 0 {name=l168 lab=PHI1}
C {lab_pin.sym} 1620 1530 0 1 {name=l169 lab=VBN}
C {lab_pin.sym} 1620 1500 0 1 {name=l170 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=MSW1BNP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l171 lab=CBN}
C {lab_pin.sym} 1980 1500 0 0 {name=l172 lab=PHI1B}
C {lab_pin.sym} 2020 1470 0 1 {name=l173 lab=VBN}
C {lab_pin.sym} 2020 1500 0 1 {name=l174 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1500 0 0 {name=MSW2TNN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1470 0 1 {name=l175 lab=CTN}
C {lab_pin.sym} 2380 1500 0 0 {name=l176 lab=PHI2}
C {lab_pin.sym} 2420 1530 0 1 {name=l177 lab=OUTN}
C {lab_pin.sym} 2420 1500 0 1 {name=l178 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1500 0 0 {name=MSW2TNP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1530 0 1 {name=l179 lab=CTN}
C {lab_pin.sym} 2780 1500 0 0 {name=l180 lab=PHI2B}
C {lab_pin.sym} 2820 1470 0 1 {name=l181 lab=OUTN}
C {lab_pin.sym} 2820 1500 0 1 {name=l182 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MSW2BNN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l183 lab=CBN}
C {lab_pin.sym} -20 1800 0 0 {name=l184 lab=PHI2}
C {lab_pin.sym} 20 1830 0 1 {name=l185 lab=CMC}
C {lab_pin.sym} 20 1800 0 1 {name=l186 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MSW2BNP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l187 lab=CBN}
C {lab_pin.sym} 380 1800 0 0 {name=l188 lab=PHI2B}
C {lab_pin.sym} 420 1770 0 1 {name=l189 lab=CMC}
C {lab_pin.sym} 420 1800 0 1 {name=l190 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=MRON l=2u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l191 lab=OUTP}
C {lab_pin.sym} 780 1800 0 0 {name=l192 lab=RST}
C {lab_pin.sym} 820 1830 0 1 {name=l193 lab=OUTN}
C {lab_pin.sym} 820 1800 0 1 {name=l194 lab=VSSA}
T {reset passes mid-supply and 0.3 V, long L; wide, because the DAC still kicks 1.6 pC into 24 pF every clock of the reset} 740 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=MRCP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 3170 0 1 {name=l301 lab=INP}
C {lab_pin.sym} 780 3200 0 0 {name=l302 lab=RST}
C {lab_pin.sym} 820 3230 0 1 {name=l303 lab=VCMI}
C {lab_pin.sym} 820 3200 0 1 {name=l304 lab=VSSA}
T {reset holds the input common mode at the bottom-plate level, as in operation} 740 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 3200 0 0 {name=MRCN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 3170 0 1 {name=l305 lab=INN}
C {lab_pin.sym} 1180 3200 0 0 {name=l306 lab=RST}
C {lab_pin.sym} 1220 3230 0 1 {name=l307 lab=VCMI}
C {lab_pin.sym} 1220 3200 0 1 {name=l308 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MROP l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l195 lab=OUTP}
C {lab_pin.sym} 1180 1800 0 0 {name=l196 lab=RSTB}
C {lab_pin.sym} 1220 1770 0 1 {name=l197 lab=OUTN}
C {lab_pin.sym} 1220 1800 0 1 {name=l198 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1800 0 0 {name=MRIN l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l199 lab=INP}
C {lab_pin.sym} 1580 1800 0 0 {name=l200 lab=RST}
C {lab_pin.sym} 1620 1830 0 1 {name=l201 lab=INN}
C {lab_pin.sym} 1620 1800 0 1 {name=l202 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1800 0 0 {name=MRIP l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l203 lab=INP}
C {lab_pin.sym} 1980 1800 0 0 {name=l204 lab=RSTB}
C {lab_pin.sym} 2020 1770 0 1 {name=l205 lab=INN}
C {lab_pin.sym} 2020 1800 0 1 {name=l206 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1800 0 0 {name=MPDVBN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 1770 0 1 {name=l207 lab=VBN}
C {lab_pin.sym} 2380 1800 0 0 {name=l208 lab=PD}
C {lab_pin.sym} 2420 1830 0 1 {name=l209 lab=VSSA}
C {lab_pin.sym} 2420 1800 0 1 {name=l210 lab=VSSA}
T {power-down pull-downs, small and long} 2340 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1800 0 0 {name=MPDCMC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1770 0 1 {name=l211 lab=CMC}
C {lab_pin.sym} 2780 1800 0 0 {name=l212 lab=PD}
C {lab_pin.sym} 2820 1830 0 1 {name=l213 lab=VSSA}
C {lab_pin.sym} 2820 1800 0 1 {name=l214 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MPDFP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l215 lab=FP}
C {lab_pin.sym} -20 2100 0 0 {name=l216 lab=PD}
C {lab_pin.sym} 20 2130 0 1 {name=l217 lab=VSSA}
C {lab_pin.sym} 20 2100 0 1 {name=l218 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=MPDFN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2070 0 1 {name=l219 lab=FN}
C {lab_pin.sym} 380 2100 0 0 {name=l220 lab=PD}
C {lab_pin.sym} 420 2130 0 1 {name=l221 lab=VSSA}
C {lab_pin.sym} 420 2100 0 1 {name=l222 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2100 0 0 {name=MPDOUTP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l223 lab=OUTP}
C {lab_pin.sym} 780 2100 0 0 {name=l224 lab=PD}
C {lab_pin.sym} 820 2130 0 1 {name=l225 lab=VSSA}
C {lab_pin.sym} 820 2100 0 1 {name=l226 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2100 0 0 {name=MPDOUTN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2070 0 1 {name=l227 lab=OUTN}
C {lab_pin.sym} 1180 2100 0 0 {name=l228 lab=PD}
C {lab_pin.sym} 1220 2130 0 1 {name=l229 lab=VSSA}
C {lab_pin.sym} 1220 2100 0 1 {name=l230 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2100 0 0 {name=MPDINP l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l231 lab=INP}
C {lab_pin.sym} 1580 2100 0 0 {name=l232 lab=PD}
C {lab_pin.sym} 1620 2130 0 1 {name=l233 lab=VSSA}
C {lab_pin.sym} 1620 2100 0 1 {name=l234 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=MPDINN l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 2070 0 1 {name=l235 lab=INN}
C {lab_pin.sym} 1980 2100 0 0 {name=l236 lab=PD}
C {lab_pin.sym} 2020 2130 0 1 {name=l237 lab=VSSA}
C {lab_pin.sym} 2020 2100 0 1 {name=l238 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2100 0 0 {name=MPDTAIL l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l239 lab=TAIL}
C {lab_pin.sym} 2380 2100 0 0 {name=l240 lab=PD}
C {lab_pin.sym} 2420 2130 0 1 {name=l241 lab=VSSA}
C {lab_pin.sym} 2420 2100 0 1 {name=l242 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 2100 0 0 {name=MPDVBNCP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 2070 0 1 {name=l243 lab=VBNCP}
C {lab_pin.sym} 2780 2100 0 0 {name=l244 lab=PD}
C {lab_pin.sym} 2820 2130 0 1 {name=l245 lab=VSSA}
C {lab_pin.sym} 2820 2100 0 1 {name=l246 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MPDVBNCN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l247 lab=VBNCN}
C {lab_pin.sym} -20 2400 0 0 {name=l248 lab=PD}
C {lab_pin.sym} 20 2430 0 1 {name=l249 lab=VSSA}
C {lab_pin.sym} 20 2400 0 1 {name=l250 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=MPDGDP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 2370 0 1 {name=l251 lab=GDP}
C {lab_pin.sym} 380 2400 0 0 {name=l252 lab=PD}
C {lab_pin.sym} 420 2430 0 1 {name=l253 lab=VSSA}
C {lab_pin.sym} 420 2400 0 1 {name=l254 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=MPDGDN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 2370 0 1 {name=l255 lab=GDN}
C {lab_pin.sym} 780 2400 0 0 {name=l256 lab=PD}
C {lab_pin.sym} 820 2430 0 1 {name=l257 lab=VSSA}
C {lab_pin.sym} 820 2400 0 1 {name=l258 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MPDGTP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2370 0 1 {name=l259 lab=GTP}
C {lab_pin.sym} 1180 2400 0 0 {name=l260 lab=PD}
C {lab_pin.sym} 1220 2430 0 1 {name=l261 lab=VSSA}
C {lab_pin.sym} 1220 2400 0 1 {name=l262 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=MPDGTN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 1 {name=l263 lab=GTN}
C {lab_pin.sym} 1580 2400 0 0 {name=l264 lab=PD}
C {lab_pin.sym} 1620 2430 0 1 {name=l265 lab=VSSA}
C {lab_pin.sym} 1620 2400 0 1 {name=l266 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 2400 0 0 {name=MPUIBIAS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 2430 0 1 {name=l267 lab=IBIAS}
C {lab_pin.sym} 1980 2400 0 0 {name=l268 lab=PDB}
C {lab_pin.sym} 2020 2370 0 1 {name=l269 lab=VDDA}
C {lab_pin.sym} 2020 2400 0 1 {name=l270 lab=VDDA}
T {power-down pull-ups} 1940 2320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 2400 0 0 {name=MPUVBPC l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 2430 0 1 {name=l271 lab=VBPC}
C {lab_pin.sym} 2380 2400 0 0 {name=l272 lab=PDB}
C {lab_pin.sym} 2420 2370 0 1 {name=l273 lab=VDDA}
C {lab_pin.sym} 2420 2400 0 1 {name=l274 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2400 0 0 {name=MPUSP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2430 0 1 {name=l275 lab=SP}
C {lab_pin.sym} 2780 2400 0 0 {name=l276 lab=PDB}
C {lab_pin.sym} 2820 2370 0 1 {name=l277 lab=VDDA}
C {lab_pin.sym} 2820 2400 0 1 {name=l278 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPUSN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2730 0 1 {name=l279 lab=SN}
C {lab_pin.sym} -20 2700 0 0 {name=l280 lab=PDB}
C {lab_pin.sym} 20 2670 0 1 {name=l281 lab=VDDA}
C {lab_pin.sym} 20 2700 0 1 {name=l282 lab=VDDA}
C {capa.sym} 400 2700 0 0 {name=Cwl_outp m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 400 2670 0 1 {name=l283 lab=OUTP}
C {lab_pin.sym} 400 2730 0 1 {name=l284 lab=VSSA}
C {capa.sym} 800 2700 0 0 {name=Cwl_outn m=1 value=30f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 800 2670 0 1 {name=l285 lab=OUTN}
C {lab_pin.sym} 800 2730 0 1 {name=l286 lab=VSSA}
C {capa.sym} 1200 2700 0 0 {name=Cwl_inp m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1200 2670 0 1 {name=l287 lab=INP}
C {lab_pin.sym} 1200 2730 0 1 {name=l288 lab=VSSA}
C {capa.sym} 1600 2700 0 0 {name=Cwl_inn m=1 value=20f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 1600 2670 0 1 {name=l289 lab=INN}
C {lab_pin.sym} 1600 2730 0 1 {name=l290 lab=VSSA}
C {capa.sym} 2000 2700 0 0 {name=Cwl_cmc m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2000 2670 0 1 {name=l291 lab=CMC}
C {lab_pin.sym} 2000 2730 0 1 {name=l292 lab=VSSA}
C {capa.sym} 2400 2700 0 0 {name=Cwl_vbn m=1 value=10f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 2400 2670 0 1 {name=l293 lab=VBN}
C {lab_pin.sym} 2400 2730 0 1 {name=l294 lab=VSSA}
T {input pull-downs 2 um long, because their leakage lands on the virtual grounds} 1540 2020 0 0 0.2 0.2 {}

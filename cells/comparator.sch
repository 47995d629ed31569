v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 80 -400 0 0 {name=p2 lab=INN}
C {ipin.sym} 160 -400 0 0 {name=p3 lab=STROBE}
C {opin.sym} 240 -400 0 0 {name=p4 lab=Q}
C {opin.sym} 320 -400 0 0 {name=p5 lab=QB}
C {iopin.sym} 400 -400 0 0 {name=p6 lab=VDDD}
C {iopin.sym} 480 -400 0 0 {name=p7 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MTAIL l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=STROBE}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSSD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSSD}
T {tail switch, fully on within 0.2 ns of the strobe} -60 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 0 0 0 {name=MINP l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 -30 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 200 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 240 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 240 0 0 1 {name=l8 lab=VSSD}
T {L 0.3 um for matching, Vt about 0.45 V at ss_cold leaves drive at 0.54 V common mode} 160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=MINN l=0.3u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l9 lab=dn}
C {lab_pin.sym} 420 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 460 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 460 0 0 1 {name=l12 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 0 0 0 {name=MXP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l13 lab=xn}
C {lab_pin.sym} 640 0 0 0 {name=l14 lab=xp}
C {lab_pin.sym} 680 30 0 1 {name=l15 lab=dp}
C {lab_pin.sym} 680 0 0 1 {name=l16 lab=VSSD}
T {regenerative pair} 600 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 0 0 0 {name=MXN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 860 0 0 0 {name=l18 lab=xn}
C {lab_pin.sym} 900 30 0 1 {name=l19 lab=dn}
C {lab_pin.sym} 900 0 0 1 {name=l20 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 0 0 0 {name=MYP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l21 lab=VDDD}
C {lab_pin.sym} 1080 0 0 0 {name=l22 lab=xp}
C {lab_pin.sym} 1120 30 0 1 {name=l23 lab=xn}
C {lab_pin.sym} 1120 0 0 1 {name=l24 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 0 0 0 {name=MYN l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 1300 0 0 0 {name=l26 lab=xn}
C {lab_pin.sym} 1340 30 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 1340 0 0 1 {name=l28 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MRXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=STROBE}
C {lab_pin.sym} 20 330 0 1 {name=l31 lab=xp}
C {lab_pin.sym} 20 300 0 1 {name=l32 lab=VDDD}
T {precharge of every internal node} -60 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 300 0 0 {name=MRXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 270 0 1 {name=l33 lab=VDDD}
C {lab_pin.sym} 200 300 0 0 {name=l34 lab=STROBE}
C {lab_pin.sym} 240 330 0 1 {name=l35 lab=xn}
C {lab_pin.sym} 240 300 0 1 {name=l36 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 300 0 0 {name=MRDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 460 270 0 1 {name=l37 lab=VDDD}
C {lab_pin.sym} 420 300 0 0 {name=l38 lab=STROBE}
C {lab_pin.sym} 460 330 0 1 {name=l39 lab=dp}
C {lab_pin.sym} 460 300 0 1 {name=l40 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 300 0 0 {name=MRDN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 270 0 1 {name=l41 lab=VDDD}
C {lab_pin.sym} 640 300 0 0 {name=l42 lab=STROBE}
C {lab_pin.sym} 680 330 0 1 {name=l43 lab=dn}
C {lab_pin.sym} 680 300 0 1 {name=l44 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNBP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l45 lab=xpb}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=xp}
C {lab_pin.sym} 20 630 0 1 {name=l47 lab=VSSD}
C {lab_pin.sym} 20 600 0 1 {name=l48 lab=VSSD}
T {equal loads on both latch nodes whatever the stored state} -60 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 220 600 0 0 {name=MPBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 240 570 0 1 {name=l49 lab=VDDD}
C {lab_pin.sym} 200 600 0 0 {name=l50 lab=xp}
C {lab_pin.sym} 240 630 0 1 {name=l51 lab=xpb}
C {lab_pin.sym} 240 600 0 1 {name=l52 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 600 0 0 {name=MNBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 570 0 1 {name=l53 lab=xnb}
C {lab_pin.sym} 420 600 0 0 {name=l54 lab=xn}
C {lab_pin.sym} 460 630 0 1 {name=l55 lab=VSSD}
C {lab_pin.sym} 460 600 0 1 {name=l56 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 600 0 0 {name=MPBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 570 0 1 {name=l57 lab=VDDD}
C {lab_pin.sym} 640 600 0 0 {name=l58 lab=xn}
C {lab_pin.sym} 680 630 0 1 {name=l59 lab=xnb}
C {lab_pin.sym} 680 600 0 1 {name=l60 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 600 0 0 {name=MNSQa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l61 lab=Q}
C {lab_pin.sym} 860 600 0 0 {name=l62 lab=xpb}
C {lab_pin.sym} 900 630 0 1 {name=l63 lab=VSSD}
C {lab_pin.sym} 900 600 0 1 {name=l64 lab=VSSD}
T {drives the DAC gate logic} 820 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 600 0 0 {name=MNSQb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 570 0 1 {name=l65 lab=Q}
C {lab_pin.sym} 1080 600 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 1120 630 0 1 {name=l67 lab=VSSD}
C {lab_pin.sym} 1120 600 0 1 {name=l68 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 600 0 0 {name=MPSQa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 570 0 1 {name=l69 lab=VDDD}
C {lab_pin.sym} 1300 600 0 0 {name=l70 lab=xpb}
C {lab_pin.sym} 1340 630 0 1 {name=l71 lab=sq_x}
C {lab_pin.sym} 1340 600 0 1 {name=l72 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 600 0 0 {name=MPSQb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 570 0 1 {name=l73 lab=sq_x}
C {lab_pin.sym} 1520 600 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 1560 630 0 1 {name=l75 lab=Q}
C {lab_pin.sym} 1560 600 0 1 {name=l76 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 600 0 0 {name=MNSBa l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 570 0 1 {name=l77 lab=QB}
C {lab_pin.sym} 1740 600 0 0 {name=l78 lab=xnb}
C {lab_pin.sym} 1780 630 0 1 {name=l79 lab=VSSD}
C {lab_pin.sym} 1780 600 0 1 {name=l80 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 600 0 0 {name=MNSBb l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l81 lab=QB}
C {lab_pin.sym} 1960 600 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 2000 630 0 1 {name=l83 lab=VSSD}
C {lab_pin.sym} 2000 600 0 1 {name=l84 lab=VSSD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 600 0 0 {name=MPSBa l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l85 lab=VDDD}
C {lab_pin.sym} 2180 600 0 0 {name=l86 lab=xnb}
C {lab_pin.sym} 2220 630 0 1 {name=l87 lab=sb_x}
C {lab_pin.sym} 2220 600 0 1 {name=l88 lab=VDDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 600 0 0 {name=MPSBb l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2440 570 0 1 {name=l89 lab=sb_x}
C {lab_pin.sym} 2400 600 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 2440 630 0 1 {name=l91 lab=QB}
C {lab_pin.sym} 2440 600 0 1 {name=l92 lab=VDDD}
C {capa.sym} 0 900 0 0 {name=Cwl_xp m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 0 870 0 1 {name=l93 lab=xp}
C {lab_pin.sym} 0 930 0 1 {name=l94 lab=VSSD}
C {capa.sym} 220 900 0 0 {name=Cwl_xn m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 220 870 0 1 {name=l95 lab=xn}
C {lab_pin.sym} 220 930 0 1 {name=l96 lab=VSSD}
C {capa.sym} 440 900 0 0 {name=Cwl_q m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 440 870 0 1 {name=l97 lab=Q}
C {lab_pin.sym} 440 930 0 1 {name=l98 lab=VSSD}
C {capa.sym} 660 900 0 0 {name=Cwl_qb m=1 value=3f footprint=1206 device="wire load estimate"}
C {lab_pin.sym} 660 870 0 1 {name=l99 lab=QB}
C {lab_pin.sym} 660 930 0 1 {name=l100 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MKSQ l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=l101 lab=sq_x}
C {lab_pin.sym} -20 1100 0 0 {name=l102 lab=xpb}
C {lab_pin.sym} 20 1130 0 1 {name=l103 lab=VSSD}
C {lab_pin.sym} 20 1100 0 1 {name=l104 lab=VSSD}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 1100 0 0 {name=MKSB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 1070 0 1 {name=l105 lab=sb_x}
C {lab_pin.sym} 200 1100 0 0 {name=l106 lab=xnb}
C {lab_pin.sym} 240 1130 0 1 {name=l107 lab=VSSD}
C {lab_pin.sym} 240 1100 0 1 {name=l108 lab=VSSD}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=IBUF}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=VHAND}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VSS}
T {Ramp buffer: rail-to-rail class AB} -300 -200 0 0 0.4 0.4 {}
T {bias from IBUF} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MB0 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {IBUF 5 uA into two NMOS units.} 90 -30 0 0 0.18 0.18 {}
T {Every source is 2.5 uA per 4/2 or 8/2 unit,} 90 -16 0 0 0.18 0.18 {}
T {low VDSAT for headroom at 2.7 V} 90 -2 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 140 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MB2 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 310 0 0 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 280 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {PMOS unit diode} 90 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MB3 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 560 0 0 {name=MB5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l17 sig_type=std_logic lab=BPX}
C {devices/lab_pin.sym} -20 560 0 0 {name=l18 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 590 0 0 {name=l19 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 560 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {copy of the PMOS cascodes at their density} 90 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 700 0 0 {name=MB4 l=2u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l21 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 700 0 0 {name=l22 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 730 0 0 {name=l23 sig_type=std_logic lab=BPX}
C {devices/lab_pin.sym} 20 700 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {1.5/2 in triode: 0.2 to 0.3 V across the top sources} 90 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 840 0 0 {name=MB6 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 840 0 0 {name=l26 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 870 0 0 {name=l27 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 840 0 0 {name=l28 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 980 0 0 {name=MB7 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 950 0 0 {name=l29 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -20 980 0 0 {name=l30 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 1010 0 0 {name=l31 sig_type=std_logic lab=BNX}
C {devices/lab_pin.sym} 20 980 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {copy of the NMOS cascodes at their density} 90 950 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1120 0 0 {name=MB8 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l33 sig_type=std_logic lab=BNX}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l34 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {1/4 in triode: 0.3 V across the bottom sources} 90 1090 0 0 0.18 0.18 {}
T {class AB bias} 420 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MD1 l=0.5u w=2.4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 0 0 0 {name=l38 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 480 30 0 0 {name=l39 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {one fifth of the output PMOS} 550 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 140 0 0 {name=MD2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 110 0 0 {name=l41 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 440 140 0 0 {name=l42 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 480 170 0 0 {name=l43 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 480 140 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {copy of MABP: 11 to 16 uA quiescent output current} 550 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 280 0 0 {name=MB9 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 250 0 0 {name=l45 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 440 280 0 0 {name=l46 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 480 310 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 280 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 420 0 0 {name=MB10 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 390 0 0 {name=l49 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 420 0 0 {name=l50 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 480 450 0 0 {name=l51 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 480 420 0 0 {name=l52 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 560 0 0 {name=MD4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 530 0 0 {name=l53 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 440 560 0 0 {name=l54 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 480 590 0 0 {name=l55 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 480 560 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {copy of MABN} 550 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 700 0 0 {name=MD3 l=0.6u w=1.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 670 0 0 {name=l57 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 440 700 0 0 {name=l58 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 480 730 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 700 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {one fifth of the output NMOS} 550 670 0 0 0.18 0.18 {}
T {input pairs and current switch} 880 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 0 0 0 {name=MT l=2u w=8u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l61 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 900 0 0 0 {name=l62 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 940 30 0 0 {name=l63 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 940 0 0 0 {name=l64 sig_type=std_logic lab=VDDA}
T {tail 5 uA} 1010 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 140 0 0 {name=MSW l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 110 0 0 {name=l65 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 900 140 0 0 {name=l66 sig_type=std_logic lab=VHAND}
C {devices/lab_pin.sym} 940 170 0 0 {name=l67 sig_type=std_logic lab=SWD}
C {devices/lab_pin.sym} 940 140 0 0 {name=l68 sig_type=std_logic lab=TP}
T {current switch, body at its source:} 1010 110 0 0 0.18 0.18 {}
T {its low VT takes the whole tail} 1010 124 0 0 0.18 0.18 {}
T {for inputs above about 0.9 V} 1010 138 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 280 0 0 {name=MP1 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 250 0 0 {name=l69 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 900 280 0 0 {name=l70 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 940 310 0 0 {name=l71 sig_type=std_logic lab=FN1}
C {devices/lab_pin.sym} 940 280 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {PMOS pair, body at VDDA, so it stays} 1010 250 0 0 0.18 0.18 {}
T {off over the ramp range at every corner} 1010 264 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 420 0 0 {name=MP2 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 390 0 0 {name=l73 sig_type=std_logic lab=TP}
C {devices/lab_pin.sym} 900 420 0 0 {name=l74 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 940 450 0 0 {name=l75 sig_type=std_logic lab=FN2}
C {devices/lab_pin.sym} 940 420 0 0 {name=l76 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 560 0 0 {name=MSWD l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 530 0 0 {name=l77 sig_type=std_logic lab=SWD}
C {devices/lab_pin.sym} 900 560 0 0 {name=l78 sig_type=std_logic lab=SWD}
C {devices/lab_pin.sym} 940 590 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 560 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 700 0 0 {name=MNT l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 670 0 0 {name=l81 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 900 700 0 0 {name=l82 sig_type=std_logic lab=SWD}
C {devices/lab_pin.sym} 940 730 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 700 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {switched tail for the NMOS pair} 1010 670 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 840 0 0 {name=MN1 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 810 0 0 {name=l85 sig_type=std_logic lab=FP1}
C {devices/lab_pin.sym} 900 840 0 0 {name=l86 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 940 870 0 0 {name=l87 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 940 840 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {NMOS pair, weak inversion, carries} 1010 810 0 0 0.18 0.18 {}
T {every ramp level alone} 1010 824 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 980 0 0 {name=MN2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 940 950 0 0 {name=l89 sig_type=std_logic lab=FP2}
C {devices/lab_pin.sym} 900 980 0 0 {name=l90 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 940 1010 0 0 {name=l91 sig_type=std_logic lab=TN}
C {devices/lab_pin.sym} 940 980 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {summing circuit} 1340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 0 0 0 {name=MTP1 l=2u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l93 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l94 sig_type=std_logic lab=MIRG}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l95 sig_type=std_logic lab=FP1}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l96 sig_type=std_logic lab=VDDA}
T {7.5 uA} 1470 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 140 0 0 {name=MTP2 l=2u w=8u ng=1 m=3 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 110 0 0 {name=l97 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1360 140 0 0 {name=l98 sig_type=std_logic lab=MIRG}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l99 sig_type=std_logic lab=FP2}
C {devices/lab_pin.sym} 1400 140 0 0 {name=l100 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 280 0 0 {name=MCP1 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l101 sig_type=std_logic lab=FP1}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l102 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1400 310 0 0 {name=l103 sig_type=std_logic lab=MIRG}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l104 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 420 0 0 {name=MCP2 l=1u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 390 0 0 {name=l105 sig_type=std_logic lab=FP2}
C {devices/lab_pin.sym} 1360 420 0 0 {name=l106 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l107 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l108 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 560 0 0 {name=MFP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l109 sig_type=std_logic lab=MIRG}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l110 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 1400 590 0 0 {name=l111 sig_type=std_logic lab=MIRN}
C {devices/lab_pin.sym} 1400 560 0 0 {name=l112 sig_type=std_logic lab=VDDA}
T {floating source, copy of the class AB pair} 1470 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 700 0 0 {name=MFN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l113 sig_type=std_logic lab=MIRG}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l114 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l115 sig_type=std_logic lab=MIRN}
C {devices/lab_pin.sym} 1400 700 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 840 0 0 {name=MCN1 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 810 0 0 {name=l117 sig_type=std_logic lab=MIRN}
C {devices/lab_pin.sym} 1360 840 0 0 {name=l118 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1400 870 0 0 {name=l119 sig_type=std_logic lab=FN1}
C {devices/lab_pin.sym} 1400 840 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {6/1 keeps VDSAT under the 0.64 V} 1470 810 0 0 0.18 0.18 {}
T {of ON at fast} 1470 824 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 980 0 0 {name=MCN2 l=1u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 950 0 0 {name=l121 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l122 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1400 1010 0 0 {name=l123 sig_type=std_logic lab=FN2}
C {devices/lab_pin.sym} 1400 980 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1120 0 0 {name=MBN1 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1090 0 0 {name=l125 sig_type=std_logic lab=FN1}
C {devices/lab_pin.sym} 1360 1120 0 0 {name=l126 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1400 1150 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1120 0 0 {name=l128 sig_type=std_logic lab=VSS}
T {5 uA} 1470 1090 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 1260 0 0 {name=MBN2 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=l129 sig_type=std_logic lab=FN2}
C {devices/lab_pin.sym} 1360 1260 0 0 {name=l130 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1400 1290 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 1260 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {output stage} 1800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 0 0 0 {name=MABP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 -30 0 0 {name=l133 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l134 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 1860 30 0 0 {name=l135 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1860 0 0 0 {name=l136 sig_type=std_logic lab=VDDA}
T {class AB control, Monticelli type} 1930 -30 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 140 0 0 {name=MABN l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 110 0 0 {name=l137 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l138 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 1860 170 0 0 {name=l139 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1860 140 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 280 0 0 {name=MOP l=0.5u w=12u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 250 0 0 {name=l141 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l142 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1860 310 0 0 {name=l143 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1860 280 0 0 {name=l144 sig_type=std_logic lab=VDDA}
T {12/0.5 and 6/0.6: VGS near 0.8 V} 1930 250 0 0 0.18 0.18 {}
T {leaves room for the cascodes above} 1930 264 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 420 0 0 {name=MON l=0.6u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1860 390 0 0 {name=l145 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l146 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1860 450 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1860 420 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1840 560 0 0 {name=CCP model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 530 0 0 {name=l149 sig_type=std_logic lab=OP}
C {devices/lab_pin.sym} 1840 590 0 0 {name=l150 sig_type=std_logic lab=ZP}
T {Miller 0.94 pF each: unity gain near} 1930 530 0 0 0.18 0.18 {}
T {4 MHz, PM over 75 deg at every corner} 1930 544 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 1840 700 0 0 {name=RZP w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1840 670 0 0 {name=l151 sig_type=std_logic lab=ZP}
C {devices/lab_pin.sym} 1840 730 0 0 {name=l152 sig_type=std_logic lab=OUT}
T {10 kOhm moves the Miller zero} 1930 670 0 0 0.18 0.18 {}
T {into the left half plane} 1930 684 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1840 840 0 0 {name=CCN model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1840 810 0 0 {name=l153 sig_type=std_logic lab=ON}
C {devices/lab_pin.sym} 1840 870 0 0 {name=l154 sig_type=std_logic lab=ZN}
C {sg13g2_pr/rppd.sym} 1840 980 0 0 {name=RZN w=0.5e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1840 950 0 0 {name=l155 sig_type=std_logic lab=ZN}
C {devices/lab_pin.sym} 1840 1010 0 0 {name=l156 sig_type=std_logic lab=OUT}
C {devices/capa.sym} 1840 1120 0 0 {name=CW0 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 1090 0 0 {name=l157 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1840 1150 0 0 {name=l158 sig_type=std_logic lab=VSS}
T {wire estimate} 1930 1090 0 0 0.18 0.18 {}
C {devices/capa.sym} 1840 1260 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1840 1230 0 0 {name=l159 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 1840 1290 0 0 {name=l160 sig_type=std_logic lab=VSS}
T {wire estimate} 1930 1230 0 0 0.18 0.18 {}

v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=B0}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=B1}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=B2}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=B3}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=B4}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=B5}
C {devices/ipin.sym} -300 240 0 0 {name=p7 lab=B6}
C {devices/ipin.sym} -300 280 0 0 {name=p8 lab=B7}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=IOUT}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=IREF}
C {devices/iopin.sym} -300 400 0 0 {name=p11 lab=VSS}
T {8-bit binary-weighted cascoded NMOS current DAC, as drawn in layout/dac_array.tcl} -300 -200 0 0 0.4 0.4 {}
T {Each unit is one 2/20 device in a 16 x 16 common-centroid array. Its drain and source} -300 -160 0 0 0.2 0.2 {}
T {are nets of its bit, so that the extracted units of a bit can be merged for the slice.} -300 -140 0 0 0.2 0.2 {}
T {Cascodes and switches stand beside the array, one of each per unit.} -300 -120 0 0 0.2 0.2 {}
T {reference, 2 uA} -40 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MRC l=1u w=1u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {30 cascodes as a diode: IREF is the cascode gate,} 90 -30 0 0 0.18 0.18 {}
T {so each unit drain sits at the REFD level} 90 -16 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MRU l=20u w=2u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l5 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} 20 140 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {30 units in the two rows above the array take the 2 uA,} 90 110 0 0 0.18 0.18 {}
T {so one unit carries 66.7 nA} 90 124 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 280 0 0 {name=MRS l=0.6u w=2u ng=1 m=30 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l9 sig_type=std_logic lab=REFS}
C {devices/lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 20 310 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 280 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {copy of the closed bit switch,} 90 250 0 0 0.18 0.18 {}
T {L 0.6 because its gate sits at IREF} 90 264 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MDUM l=20u w=2u ng=1 m=75 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 420 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {dummy units around the array and at its one spare site,} 90 390 0 0 0.18 0.18 {}
T {every terminal on VSS} 90 404 0 0 0.18 0.18 {}
T {bit 0, 1 unit} 320 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 0 0 0 {name=MC0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=l17 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 340 0 0 0 {name=l18 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 380 30 0 0 {name=l19 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 140 0 0 {name=MU0 l=20u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 110 0 0 {name=l21 sig_type=std_logic lab=D0}
C {devices/lab_pin.sym} 340 140 0 0 {name=l22 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 380 170 0 0 {name=l23 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 380 140 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 360 280 0 0 {name=MS0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 250 0 0 {name=l25 sig_type=std_logic lab=S0}
C {devices/lab_pin.sym} 340 280 0 0 {name=l26 sig_type=std_logic lab=B0}
C {devices/lab_pin.sym} 380 310 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 280 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {cascode, L 1 because its drain} 450 -30 0 0 0.18 0.18 {}
T {and gate see VDDA levels} 450 -16 0 0 0.18 0.18 {}
T {unit: one 2/20 device, 40 um2, for a current} 450 110 0 0 0.18 0.18 {}
T {sigma near 1.4 percent. W of 2 um keeps the} 450 124 0 0 0.18 0.18 {}
T {width spread, which m does not divide,} 450 138 0 0 0.18 0.18 {}
T {under 0.2 LSB at the major carry} 450 152 0 0 0.18 0.18 {}
T {switch at VDDD only, short: 2/0.45} 450 250 0 0 0.18 0.18 {}
T {drops under 1 mV at slow} 450 264 0 0 0.18 0.18 {}
T {bit 1, 2 units} 680 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 0 0 0 {name=MC1 l=1u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l29 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 700 0 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 740 30 0 0 {name=l31 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 740 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 140 0 0 {name=MU1 l=20u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 110 0 0 {name=l33 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 700 140 0 0 {name=l34 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 740 170 0 0 {name=l35 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 740 140 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 280 0 0 {name=MS1 l=0.45u w=2u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 740 250 0 0 {name=l37 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 700 280 0 0 {name=l38 sig_type=std_logic lab=B1}
C {devices/lab_pin.sym} 740 310 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 740 280 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {bit 2, 4 units} 1040 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 0 0 0 {name=MC2 l=1u w=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l41 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l42 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l43 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1100 0 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 140 0 0 {name=MU2 l=20u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 110 0 0 {name=l45 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l46 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l47 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 280 0 0 {name=MS2 l=0.45u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l49 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 1060 280 0 0 {name=l50 sig_type=std_logic lab=B2}
C {devices/lab_pin.sym} 1100 310 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 280 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {bit 3, 8 units} 1400 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 0 0 0 {name=MC3 l=1u w=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -30 0 0 {name=l53 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l54 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1460 30 0 0 {name=l55 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 140 0 0 {name=MU3 l=20u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 110 0 0 {name=l57 sig_type=std_logic lab=D3}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l58 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 1460 170 0 0 {name=l59 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1460 140 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 280 0 0 {name=MS3 l=0.45u w=2u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 250 0 0 {name=l61 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l62 sig_type=std_logic lab=B3}
C {devices/lab_pin.sym} 1460 310 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 280 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {bit 4, 16 units} 1760 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MC4 l=1u w=1u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l65 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l66 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l67 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 140 0 0 {name=MU4 l=20u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l69 sig_type=std_logic lab=D4}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l70 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l71 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 280 0 0 {name=MS4 l=0.45u w=2u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l73 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l74 sig_type=std_logic lab=B4}
C {devices/lab_pin.sym} 1820 310 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {bit 5, 32 units} 2120 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 0 0 0 {name=MC5 l=1u w=1u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -30 0 0 {name=l77 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 2140 0 0 0 {name=l78 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2180 30 0 0 {name=l79 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 140 0 0 {name=MU5 l=20u w=2u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 110 0 0 {name=l81 sig_type=std_logic lab=D5}
C {devices/lab_pin.sym} 2140 140 0 0 {name=l82 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 2180 170 0 0 {name=l83 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 2180 140 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 280 0 0 {name=MS5 l=0.45u w=2u ng=1 m=32 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l85 sig_type=std_logic lab=S5}
C {devices/lab_pin.sym} 2140 280 0 0 {name=l86 sig_type=std_logic lab=B5}
C {devices/lab_pin.sym} 2180 310 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2180 280 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {bit 6, 64 units} 2480 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 0 0 0 {name=MC6 l=1u w=1u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -30 0 0 {name=l89 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 2500 0 0 0 {name=l90 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2540 30 0 0 {name=l91 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 140 0 0 {name=MU6 l=20u w=2u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 110 0 0 {name=l93 sig_type=std_logic lab=D6}
C {devices/lab_pin.sym} 2500 140 0 0 {name=l94 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 2540 170 0 0 {name=l95 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 2540 140 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2520 280 0 0 {name=MS6 l=0.45u w=2u ng=1 m=64 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 250 0 0 {name=l97 sig_type=std_logic lab=S6}
C {devices/lab_pin.sym} 2500 280 0 0 {name=l98 sig_type=std_logic lab=B6}
C {devices/lab_pin.sym} 2540 310 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2540 280 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {bit 7, 128 units} 2840 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 0 0 0 {name=MC7 l=1u w=1u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 -30 0 0 {name=l101 sig_type=std_logic lab=IOUT}
C {devices/lab_pin.sym} 2860 0 0 0 {name=l102 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2900 30 0 0 {name=l103 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 140 0 0 {name=MU7 l=20u w=2u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 110 0 0 {name=l105 sig_type=std_logic lab=D7}
C {devices/lab_pin.sym} 2860 140 0 0 {name=l106 sig_type=std_logic lab=REFD}
C {devices/lab_pin.sym} 2900 170 0 0 {name=l107 sig_type=std_logic lab=S7}
C {devices/lab_pin.sym} 2900 140 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2880 280 0 0 {name=MS7 l=0.45u w=2u ng=1 m=128 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 250 0 0 {name=l109 sig_type=std_logic lab=S7}
C {devices/lab_pin.sym} 2860 280 0 0 {name=l110 sig_type=std_logic lab=B7}
C {devices/lab_pin.sym} 2900 310 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2900 280 0 0 {name=l112 sig_type=std_logic lab=VSS}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=IDAC}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=ICAS}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=IBUF}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} -400 200 0 0 {name=p6 lab=VBNC}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=VCAS}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=VBP}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VHAND}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDDA}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
T {input mirror} -400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN0 l=6u w=3u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {five tail units, 2 uA each} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN0C l=1u w=3u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VBNCI}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {cascode units, as in the tail} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBN w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VBN}
T {isolates the column gates} 660 40 0 0 0.2 0.2 {}
T {ramp generator's PMOS reference and outputs, 1 uA a unit. No column gate hangs on VBPR.} 900 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN1 l=6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {one unit} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1C l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=VBNCI}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {cascode unit} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP0 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l20 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l21 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 sig_type=std_logic lab=VDDA}
T {two units} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 250 0 0 {name=MP1 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 220 0 0 {name=l23 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 250 0 0 {name=l24 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 920 280 0 0 {name=l25 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 920 250 0 0 {name=l26 sig_type=std_logic lab=VDDA}
T {2 uA} 960 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 250 0 0 {name=MP2 l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l27 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l28 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l29 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l30 sig_type=std_logic lab=VDDA}
T {1 uA} 1260 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 250 0 0 {name=MP3 l=6u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 220 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 250 0 0 {name=l32 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1520 280 0 0 {name=l33 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1520 250 0 0 {name=l34 sig_type=std_logic lab=VDDA}
T {5 uA} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 250 0 0 {name=MP4 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l36 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l37 sig_type=std_logic lab=VHAND}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l38 sig_type=std_logic lab=VDDA}
T {2 uA} 1860 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 450 0 0 {name=RH w=0.5u l=1179u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 420 0 0 {name=l39 sig_type=std_logic lab=VHAND}
C {devices/lab_pin.sym} 1800 480 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {about 600 kOhm, 1.2 V at 2 uA} 1860 490 0 0 0.2 0.2 {}
T {cascode gate inside the bias} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MP5 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l41 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 450 0 0 {name=l42 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 20 480 0 0 {name=l43 sig_type=std_logic lab=VBNCI}
C {devices/lab_pin.sym} 20 450 0 0 {name=l44 sig_type=std_logic lab=VDDA}
T {two units, 2 uA} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNC1 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l45 sig_type=std_logic lab=VBNCI}
C {devices/lab_pin.sym} -20 600 0 0 {name=l46 sig_type=std_logic lab=VBNCI}
C {devices/lab_pin.sym} 20 630 0 0 {name=l47 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 20 600 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {cascode unit as a diode} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNC2 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l49 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} -20 750 0 0 {name=l50 sig_type=std_logic lab=VBNCI}
C {devices/lab_pin.sym} 20 780 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 750 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {triode, sets the tail drain near 0.3 V} 60 790 0 0 0.2 0.2 {}
T {start-up} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 450 0 0 {name=MST l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 450 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 480 0 0 {name=l55 sig_type=std_logic lab=VBNCI}
C {devices/lab_pin.sym} 320 450 0 0 {name=l56 sig_type=std_logic lab=VDDA}
T {about 0.2 uA into VBNCI, so that the cascodes can never all start off} 360 490 0 0 0.2 0.2 {}
T {column cascode line, apart from VBNCI so that the columns' kicks stay out of the ramp's reference} 600 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 650 0 0 {name=MP7 l=6u w=2u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 620 0 0 {name=l57 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 650 0 0 {name=l58 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 620 680 0 0 {name=l59 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 620 650 0 0 {name=l60 sig_type=std_logic lab=VDDA}
T {four units, 4 uA} 660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=MNC3 l=1u w=3u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l61 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 580 800 0 0 {name=l62 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 620 830 0 0 {name=l63 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} 620 800 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {two MNC1 units} 660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 950 0 0 {name=MNC4 l=6u w=1u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 920 0 0 {name=l65 sig_type=std_logic lab=NC3}
C {devices/lab_pin.sym} 580 950 0 0 {name=l66 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 620 980 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 950 0 0 {name=l68 sig_type=std_logic lab=VSS}
T {two MNC2 units} 660 990 0 0 0.2 0.2 {}
T {column load line, driven by a source follower} 900 580 0 0 0.2 0.2 {}
T {The 127 other load gates dump their channel charge on VBP when their columns trip together,} 900 605 0 0 0.2 0.2 {}
T {so the line needs a low impedance. The follower gives it 1/gm at 16 uA near weak inversion.} 900 630 0 0 0.2 0.2 {}
T {The replica branch puts its gate one follower drop below a load-unit diode, so VBP matches that diode.} 900 655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 750 0 0 {name=MP8 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l69 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 750 0 0 {name=l70 sig_type=std_logic lab=VBPREF}
C {devices/lab_pin.sym} 920 780 0 0 {name=l71 sig_type=std_logic lab=VBPREF}
C {devices/lab_pin.sym} 920 750 0 0 {name=l72 sig_type=std_logic lab=VDDA}
T {two load units at the load density} 960 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 900 0 0 {name=MP9 l=1u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l73 sig_type=std_logic lab=VBPREF}
C {devices/lab_pin.sym} 880 900 0 0 {name=l74 sig_type=std_logic lab=VBPG}
C {devices/lab_pin.sym} 920 930 0 0 {name=l75 sig_type=std_logic lab=VBPG}
C {devices/lab_pin.sym} 920 900 0 0 {name=l76 sig_type=std_logic lab=VBPREF}
T {replica of the follower as a diode, own well} 960 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1050 0 0 {name=MN3C l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1020 0 0 {name=l77 sig_type=std_logic lab=VBPG}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l78 sig_type=std_logic lab=VBNCI}
C {devices/lab_pin.sym} 920 1080 0 0 {name=l79 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 920 1050 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {cascode unit, as for MN1} 960 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=MN3 l=6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l81 sig_type=std_logic lab=N3}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l82 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {one unit, 2 uA} 960 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 750 0 0 {name=MP10 l=6u w=2u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 720 0 0 {name=l85 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1280 750 0 0 {name=l86 sig_type=std_logic lab=VBPR}
C {devices/lab_pin.sym} 1320 780 0 0 {name=l87 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1320 750 0 0 {name=l88 sig_type=std_logic lab=VDDA}
T {16 uA into the line} 1360 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 900 0 0 {name=MP11 l=1u w=10u ng=1 m=16 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 870 0 0 {name=l89 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1280 900 0 0 {name=l90 sig_type=std_logic lab=VBPG}
C {devices/lab_pin.sym} 1320 930 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l92 sig_type=std_logic lab=VBP}
T {16 units, half the width of MP9 each, at its density, own well} 1360 940 0 0 0.2 0.2 {}
T {cascode gate of the line at the supply} 0 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RCAS w=0.5u l=2u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l93 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l94 sig_type=std_logic lab=VCAS}
T {carries no current. Short, so that the 127 other cascodes turning on at once do not move it} 60 1440 0 0 0.2 0.2 {}
T {wire estimates, 1.28 mm across 128 columns} 600 1330 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1400 0 0 {name=CW0 m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l95 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {wire estimate} 660 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 1400 0 0 {name=CW1 m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 750 1370 0 0 {name=l97 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 750 1430 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {wire estimate} 810 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1400 0 0 {name=CW2 m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 1370 0 0 {name=l99 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 900 1430 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {wire estimate} 960 1440 0 0 0.2 0.2 {}
C {devices/capa.sym} 1050 1400 0 0 {name=CW3 m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1050 1370 0 0 {name=l101 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1050 1430 0 0 {name=l102 sig_type=std_logic lab=VDDA}
T {wire estimate} 1110 1440 0 0 0.2 0.2 {}

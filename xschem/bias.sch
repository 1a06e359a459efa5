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
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=N0}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {cascode units, as in the tail} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RBN w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 600 30 0 0 {name=l10 sig_type=std_logic lab=VBN}
T {isolates the column gates} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN1 l=6u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l11 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 920 30 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {one unit into the PMOS reference} 960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN1C l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l16 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l17 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {cascode unit} 1260 40 0 0 0.2 0.2 {}
T {cascode gate} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MP5 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l19 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 450 0 0 {name=l20 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 480 0 0 {name=l21 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 450 0 0 {name=l22 sig_type=std_logic lab=VDDA}
T {two units, 2 uA} 60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MNC1 l=1u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l23 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} -20 600 0 0 {name=l24 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 630 0 0 {name=l25 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} 20 600 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {cascode unit as a diode} 60 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 750 0 0 {name=MNC2 l=6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l27 sig_type=std_logic lab=NC}
C {devices/lab_pin.sym} -20 750 0 0 {name=l28 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 20 780 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 750 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {triode, sets the tail drain near 0.3 V} 60 790 0 0 0.2 0.2 {}
T {start-up} 300 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 450 0 0 {name=MST l=160u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l90 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 450 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 480 0 0 {name=l92 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 320 450 0 0 {name=l93 sig_type=std_logic lab=VDDA}
T {about 0.2 uA into VBNC, so that the cascodes can never all start off} 360 490 0 0 0.2 0.2 {}
T {PMOS reference and outputs, 1 uA a unit} 600 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 450 0 0 {name=MP0 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 450 0 0 {name=l32 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 480 0 0 {name=l33 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 620 450 0 0 {name=l34 sig_type=std_logic lab=VDDA}
T {two units, replica of the column load} 660 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 450 0 0 {name=MP1 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 0 {name=l35 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 880 450 0 0 {name=l36 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 920 480 0 0 {name=l37 sig_type=std_logic lab=IDAC}
C {devices/lab_pin.sym} 920 450 0 0 {name=l38 sig_type=std_logic lab=VDDA}
T {2 uA} 960 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 450 0 0 {name=MP2 l=6u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l39 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l40 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l41 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l42 sig_type=std_logic lab=VDDA}
T {1 uA} 1260 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 450 0 0 {name=MP3 l=6u w=2u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 420 0 0 {name=l43 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l44 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l45 sig_type=std_logic lab=IBUF}
C {devices/lab_pin.sym} 1520 450 0 0 {name=l46 sig_type=std_logic lab=VDDA}
T {5 uA} 1560 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 450 0 0 {name=MP4 l=6u w=2u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l48 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l49 sig_type=std_logic lab=VHAND}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l50 sig_type=std_logic lab=VDDA}
T {2 uA} 1860 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 650 0 0 {name=RH w=0.5u l=1179u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 620 0 0 {name=l51 sig_type=std_logic lab=VHAND}
C {devices/lab_pin.sym} 1800 680 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {about 600 kOhm, 1.2 V at 2 uA} 1860 690 0 0 0.2 0.2 {}
T {cascode gate of the line at the supply} 600 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 850 0 0 {name=RCAS w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 820 0 0 {name=l53 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 600 880 0 0 {name=l54 sig_type=std_logic lab=VCAS}
T {carries no current} 660 890 0 0 0.2 0.2 {}
T {wire estimates, 1.28 mm across 128 columns} 1200 780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 850 0 0 {name=CW0 m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 820 0 0 {name=l55 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1200 880 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {wire estimate} 1260 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1350 850 0 0 {name=CW1 m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1350 820 0 0 {name=l57 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1350 880 0 0 {name=l58 sig_type=std_logic lab=VSS}
T {wire estimate} 1410 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 850 0 0 {name=CW2 m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 820 0 0 {name=l59 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 1500 880 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {wire estimate} 1560 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 850 0 0 {name=CW3 m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1650 820 0 0 {name=l61 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1650 880 0 0 {name=l62 sig_type=std_logic lab=VDDA}
T {wire estimate} 1710 890 0 0 0.2 0.2 {}

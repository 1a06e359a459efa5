v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=SEL0}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=SEL1}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=SEL2}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=SEL3}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=RD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VRST}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VREFH}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VREFL}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP0 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {select inverter} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MIN0 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=SEL0}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {VDDA gate length} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 350 0 0 {name=MS0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l9 sig_type=std_logic lab=VRST}
C {devices/lab_pin.sym} -20 350 0 0 {name=l10 sig_type=std_logic lab=SELB0}
C {devices/lab_pin.sym} 20 380 0 0 {name=l11 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 20 350 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {some kOhm on, settles RD in ns} 60 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MIP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {select inverter} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MIN1 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l17 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 sig_type=std_logic lab=SEL1}
C {devices/lab_pin.sym} 320 180 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {VDDA gate length} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 350 0 0 {name=MS1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 320 0 0 {name=l21 sig_type=std_logic lab=VREFH}
C {devices/lab_pin.sym} 280 350 0 0 {name=l22 sig_type=std_logic lab=SELB1}
C {devices/lab_pin.sym} 320 380 0 0 {name=l23 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 320 350 0 0 {name=l24 sig_type=std_logic lab=VDDA}
T {some kOhm on, settles RD in ns} 360 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MIP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l25 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 620 30 0 0 {name=l27 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l28 sig_type=std_logic lab=VDDA}
T {select inverter} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MIN2 l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l29 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 580 150 0 0 {name=l30 sig_type=std_logic lab=SEL2}
C {devices/lab_pin.sym} 620 180 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 150 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {VDDA gate length} 660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 350 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 320 0 0 {name=l33 sig_type=std_logic lab=VREFL}
C {devices/lab_pin.sym} 580 350 0 0 {name=l34 sig_type=std_logic lab=SELB2}
C {devices/lab_pin.sym} 620 380 0 0 {name=l35 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 620 350 0 0 {name=l36 sig_type=std_logic lab=VDDA}
T {some kOhm on, settles RD in ns} 660 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 350 0 0 {name=MS3 l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 320 0 0 {name=l37 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 880 350 0 0 {name=l38 sig_type=std_logic lab=SEL3}
C {devices/lab_pin.sym} 920 380 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 920 350 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {parks the pixels at VSS} 960 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 350 0 0 {name=CWRD m=1 value=250f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 320 0 0 {name=l41 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} 1200 380 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {wire estimate, RD across 128 rows} 1260 390 0 0 0.2 0.2 {}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=PON}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=VDDD}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
T {input inverter on VDDD} 0 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MIP l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDD}
T {sees VDDD only} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MIN l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {sees VDDD only} 60 190 0 0 0.2 0.2 {}
T {latch} 300 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MLA l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=LATCH}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=LATCHB}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {weak, so 1.08 V pull-downs win} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MLB l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=LATCHB}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=LATCH}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {weak} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MDA l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l17 sig_type=std_logic lab=LATCHB}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 320 180 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {strong at 1.08 V} 360 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MDB l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l21 sig_type=std_logic lab=LATCH}
C {devices/lab_pin.sym} 580 150 0 0 {name=l22 sig_type=std_logic lab=INB}
C {devices/lab_pin.sym} 620 180 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 150 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {strong at 1.08 V} 660 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 300 0 0 {name=MKA l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 sig_type=std_logic lab=LATCHB}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 sig_type=std_logic lab=LATCH}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {keepers, hold the state without VDDD} 360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MKB l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 sig_type=std_logic lab=LATCH}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=LATCHB}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {weak} 660 340 0 0 0.2 0.2 {}
T {power-on state} 900 -100 0 0 0.2 0.2 {}
T {While VDDA ramps without VDDD, the caps pull LATCH towards PON and LATCHB towards VSS.} 900 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 100 0 0 {name=CPON model=cap_cmim w=4.4u l=4.4u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 70 0 0 {name=l33 sig_type=std_logic lab=LATCH}
C {devices/lab_pin.sym} 900 130 0 0 {name=l34 sig_type=std_logic lab=PON}
T {about 30 fF} 960 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 100 0 0 {name=CLB model=cap_cmim w=3.1u l=3.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 70 0 0 {name=l35 sig_type=std_logic lab=LATCHB}
C {devices/lab_pin.sym} 1050 130 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {about 15 fF} 1110 140 0 0 0.2 0.2 {}
T {output inverters} 1200 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MOP l=4u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=LATCHB}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l39 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {weak pull-up} 1260 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 150 0 0 {name=MON l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l41 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l42 sig_type=std_logic lab=LATCHB}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {VDDA gate length} 1260 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 100 0 0 {name=COUT model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 70 0 0 {name=l45 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1350 130 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {about 31 fF, sets the rise} 1410 140 0 0 0.2 0.2 {}
T {OUT rises in some 20 to 60 ns whatever it drives. A pixel reset that opens slowly} 1200 260 0 0 0.2 0.2 {}
T {returns its channel charge to RD, so the kick no longer depends on the reset level.} 1200 285 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MOBP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l47 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l48 sig_type=std_logic lab=LATCH}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l49 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l50 sig_type=std_logic lab=VDDA}
T {plain inverter} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MOBN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l51 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l52 sig_type=std_logic lab=LATCH}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {VDDA gate length} 1560 190 0 0 0.2 0.2 {}

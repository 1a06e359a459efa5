v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=RD}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=RSTB}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=TXB}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=PD}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=FD}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=COL}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=LINE}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MRST l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=RD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {minimum size, keeps the reset kick small} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MTX l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=PD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=TXB}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=VDDA}
T {minimum, PMOS passes 1.7 to 2.3 V} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MPIX l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {comparator half, matched to the follower} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CFD model=cap_cmim w=5.1u l=5.1u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l13 sig_type=std_logic lab=FD}
C {devices/lab_pin.sym} 900 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {about 40 fF, so each overlap stays under 2 % of FD} 960 40 0 0 0.2 0.2 {}

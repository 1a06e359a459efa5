v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=RAMP}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=COL}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=LINE}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=COMP}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VBN}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=VBNC}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=VCAS}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=VBP}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=VDDA}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=VDDD}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=VSS}
T {ramp follower} 0 -100 0 0 0.2 0.2 {}
T {Two by two copies of the pixel transistor keep its W/L and short-channel threshold.} 0 -70 0 0 0.2 0.2 {}
T {The stack also sees about the drain-induced shift that the pixel sees at the line.} 0 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MFOLA l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=FMID}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {two 1u/1u fingers} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MFOLB l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=FMID}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=RAMP}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {two 1u/1u fingers} 60 190 0 0 0.2 0.2 {}
T {tail sink, 4 uA} 300 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MTC l=1u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l9 sig_type=std_logic lab=COL}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 320 30 0 0 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {two cascode units} 360 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MT l=6u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l13 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 320 180 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 150 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {two bias units, area for the load/tail ratio} 360 190 0 0 0.2 0.2 {}
T {line cascode and load} 700 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MLOAD l=6u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l17 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 720 30 0 0 {name=l19 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 720 0 0 0 {name=l20 sig_type=std_logic lab=VDDA}
T {two bias units, 2 uA, area for the ratio} 760 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 150 0 0 {name=MCAS l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l21 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 680 150 0 0 {name=l22 sig_type=std_logic lab=VCAS}
C {devices/lab_pin.sym} 720 180 0 0 {name=l23 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 720 150 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {wide, small VGS change} 760 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MBLEED l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 270 0 0 {name=l25 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 680 300 0 0 {name=l26 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 720 330 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 720 300 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {about 0.25 uA, keeps the cascode on} 760 340 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 150 0 0 {name=CWS m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 120 0 0 {name=l29 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 900 180 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {wire estimate} 960 190 0 0 0.2 0.2 {}
T {skewed inverter on VDDA} 1100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MI1P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l31 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l32 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l33 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l34 sig_type=std_logic lab=VDDA}
T {strong, trips near VDDA - |Vtp|} 1160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 150 0 0 {name=MI1N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l35 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l36 sig_type=std_logic lab=SENSE}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l37 sig_type=std_logic lab=NSTARVE}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {VDDA gate length} 1160 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 300 0 0 {name=MI1S l=2u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l39 sig_type=std_logic lab=NSTARVE}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l40 sig_type=std_logic lab=VBNC}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {2 uA from the cascode line. Kept small, because it turns on at every trip and the channel charge of 127 of them lands on that line} 1160 340 0 0 0.2 0.2 {}
T {output inverter on VDDD} 1500 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MI2P l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l43 sig_type=std_logic lab=VDDD}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l44 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l45 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l46 sig_type=std_logic lab=VDDD}
T {enough at 1.08 V for one logic input} 1560 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=MI2N l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 0 {name=l47 sig_type=std_logic lab=COMP}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l48 sig_type=std_logic lab=DET}
C {devices/lab_pin.sym} 1520 180 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 150 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {VDDA gate length} 1560 190 0 0 0.2 0.2 {}
T {line clamp} 1900 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 0 0 0 {name=MCL l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l51 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l52 sig_type=std_logic lab=CLG}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l53 sig_type=std_logic lab=LINE}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {copy of the line cascode, gate about 0.2 V below VCAS} 1960 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 150 0 0 {name=MCR l=120u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l55 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l57 sig_type=std_logic lab=CLG}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l58 sig_type=std_logic lab=VDDA}
T {long PMOS held on, a few hundred kOhm} 1960 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 300 0 0 {name=MCS l=20u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l59 sig_type=std_logic lab=CLG}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l60 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {bleed copy through MCR sets the gate's drop} 1960 340 0 0 0.2 0.2 {}
T {The clamp holds a line whose pixel keeps the whole tail (the HDR hold) about 0.15 V under its trip level,} 1900 400 0 0 0.2 0.2 {}
T {where it would otherwise fall to COL. At a normal trip it carries under 10 nA, so the trip does not move.} 1900 420 0 0 0.2 0.2 {}
T {A smaller drop makes the clamp conduct at the trip: 25 nA and 2 mV of trip at 100 um, 85 nA at 80 um.} 1900 440 0 0 0.2 0.2 {}

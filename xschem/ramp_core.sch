v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=IIN}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=RAMPC}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=RSTB}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=HOLD}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=HOLDB}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VSTART}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=ICAS}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
T {Ramp core: DAC current divided by 32 discharges 20 pF} -300 -200 0 0 0.4 0.4 {}
T {PMOS mirror, 32 to 1} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPD l=2u w=2u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=PDM}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VDDA}
T {32 units carry the DAC current,} 90 -30 0 0 0.18 0.18 {}
T {up to 17 uA at trim 255} 90 -16 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 140 0 0 {name=MPDC l=1u w=2u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 110 0 0 {name=l5 sig_type=std_logic lab=PDM}
C {devices/lab_pin.sym} -20 140 0 0 {name=l6 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 140 0 0 {name=l8 sig_type=std_logic lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 280 0 0 {name=MPO l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l9 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} -20 280 0 0 {name=l10 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 20 310 0 0 {name=l11 sig_type=std_logic lab=POM}
C {devices/lab_pin.sym} 20 280 0 0 {name=l12 sig_type=std_logic lab=VDDA}
T {one unit out, 0.40 uA at trim 192} 90 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MPOC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l13 sig_type=std_logic lab=POM}
C {devices/lab_pin.sym} -20 420 0 0 {name=l14 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 20 450 0 0 {name=l15 sig_type=std_logic lab=NIN}
C {devices/lab_pin.sym} 20 420 0 0 {name=l16 sig_type=std_logic lab=VDDA}
T {cascodes hold both sides at one VSD} 90 390 0 0 0.18 0.18 {}
C {devices/capa.sym} 0 560 0 0 {name=CW0 m=1 value=100f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 530 0 0 {name=l17 sig_type=std_logic lab=IIN}
C {devices/lab_pin.sym} 0 590 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {wire estimate, route from the DAC} 90 530 0 0 0.18 0.18 {}
T {NMOS sink, 1 to 1} 420 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 0 0 0 {name=MNDC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l19 sig_type=std_logic lab=NIN}
C {devices/lab_pin.sym} 440 0 0 0 {name=l20 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 480 30 0 0 {name=l21 sig_type=std_logic lab=NDM}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 140 0 0 {name=MND l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 110 0 0 {name=l23 sig_type=std_logic lab=NDM}
C {devices/lab_pin.sym} 440 140 0 0 {name=l24 sig_type=std_logic lab=NIN}
C {devices/lab_pin.sym} 480 170 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 140 0 0 {name=l26 sig_type=std_logic lab=VSS}
T {4/8: long L, so with the cascode the sink} 550 110 0 0 0.18 0.18 {}
T {stays over 3 GOhm at slow} 550 124 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 280 0 0 {name=MNSC l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 250 0 0 {name=l27 sig_type=std_logic lab=NSD}
C {devices/lab_pin.sym} 440 280 0 0 {name=l28 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 480 310 0 0 {name=l29 sig_type=std_logic lab=NSM}
C {devices/lab_pin.sym} 480 280 0 0 {name=l30 sig_type=std_logic lab=VSS}
T {2/2 cascode, its drain at the ramp or the dump} 550 250 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 420 0 0 {name=MNS l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 390 0 0 {name=l31 sig_type=std_logic lab=NSM}
C {devices/lab_pin.sym} 440 420 0 0 {name=l32 sig_type=std_logic lab=NIN}
C {devices/lab_pin.sym} 480 450 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 420 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {sink holds its current down to 0.6 V} 550 390 0 0 0.18 0.18 {}
T {ramp capacitor and reset} 880 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 920 0 0 0 {name=CR model=cap_cmim w=57.7e-6 l=57.7e-6 m=4 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l35 sig_type=std_logic lab=RAMPC}
C {devices/lab_pin.sym} 920 30 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {20.0 pF: four 57.7 um squares} 1010 -30 0 0 0.18 0.18 {}
T {at 1.5 fF/um2} 1010 -16 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 140 0 0 {name=MR l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 940 110 0 0 {name=l37 sig_type=std_logic lab=VSTART}
C {devices/lab_pin.sym} 900 140 0 0 {name=l38 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 940 170 0 0 {name=l39 sig_type=std_logic lab=RAMPC}
C {devices/lab_pin.sym} 940 140 0 0 {name=l40 sig_type=std_logic lab=VDDA}
T {reset: 2/0.5 drops 2 mV at 0.53 uA,} 1010 110 0 0 0.18 0.18 {}
T {RC near 0.1 us on 20 pF} 1010 124 0 0 0.18 0.18 {}
C {devices/capa.sym} 920 280 0 0 {name=CW1 m=1 value=50f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 920 250 0 0 {name=l41 sig_type=std_logic lab=RAMPC}
C {devices/lab_pin.sym} 920 310 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {wire estimate} 1010 250 0 0 0.18 0.18 {}
T {cascode biases from ICAS} 1340 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 0 0 0 {name=MBNC l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l43 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l44 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l45 sig_type=std_logic lab=BNM}
C {devices/lab_pin.sym} 1400 0 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {1 uA at the sink cascode density} 1470 -30 0 0 0.18 0.18 {}
T {sets the cascode gate} 1470 -16 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 140 0 0 {name=MBN l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 110 0 0 {name=l47 sig_type=std_logic lab=BNM}
C {devices/lab_pin.sym} 1360 140 0 0 {name=l48 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1400 170 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 140 0 0 {name=l50 sig_type=std_logic lab=VSS}
T {0.5/5 in triode puts 0.3 V across the sink} 1470 110 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 280 0 0 {name=MBNC2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 250 0 0 {name=l51 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l52 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1400 310 0 0 {name=l53 sig_type=std_logic lab=BNM2}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {copy of the stack pulls 1 uA} 1470 250 0 0 0.18 0.18 {}
T {for the PMOS cascode gate} 1470 264 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1380 420 0 0 {name=MBN2 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 390 0 0 {name=l55 sig_type=std_logic lab=BNM2}
C {devices/lab_pin.sym} 1360 420 0 0 {name=l56 sig_type=std_logic lab=ICAS}
C {devices/lab_pin.sym} 1400 450 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1400 420 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 560 0 0 {name=MBPC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 530 0 0 {name=l59 sig_type=std_logic lab=BPM}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l60 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1400 590 0 0 {name=l61 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1400 560 0 0 {name=l62 sig_type=std_logic lab=VDDA}
T {PMOS cascode at twice the unit width} 1470 530 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1380 700 0 0 {name=MBP l=3u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1400 670 0 0 {name=l63 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1360 700 0 0 {name=l64 sig_type=std_logic lab=VBPC}
C {devices/lab_pin.sym} 1400 730 0 0 {name=l65 sig_type=std_logic lab=BPM}
C {devices/lab_pin.sym} 1400 700 0 0 {name=l66 sig_type=std_logic lab=VDDA}
T {0.5/3 puts 0.35 V across the mirror} 1470 670 0 0 0.18 0.18 {}
T {hold: steers the sink to a dump} 420 560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 680 0 0 {name=MHP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 650 0 0 {name=l67 sig_type=std_logic lab=NSD}
C {devices/lab_pin.sym} 440 680 0 0 {name=l68 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 480 710 0 0 {name=l69 sig_type=std_logic lab=RAMPC}
C {devices/lab_pin.sym} 480 680 0 0 {name=l70 sig_type=std_logic lab=VDDA}
T {passes the top of the ramp at 2.7 V} 550 650 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 820 0 0 {name=MHN l=0.6u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 790 0 0 {name=l71 sig_type=std_logic lab=RAMPC}
C {devices/lab_pin.sym} 440 820 0 0 {name=l72 sig_type=std_logic lab=HOLDB}
C {devices/lab_pin.sym} 480 850 0 0 {name=l73 sig_type=std_logic lab=NSD}
C {devices/lab_pin.sym} 480 820 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {passes the bottom; the two kicks cancel on 20 pF} 550 790 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 960 0 0 {name=MHD l=0.6u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 930 0 0 {name=l75 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 440 960 0 0 {name=l76 sig_type=std_logic lab=HOLD}
C {devices/lab_pin.sym} 480 990 0 0 {name=l77 sig_type=std_logic lab=NSD}
C {devices/lab_pin.sym} 480 960 0 0 {name=l78 sig_type=std_logic lab=VSS}
T {Dump from VDDA through a follower: NSD sits one VGS below HOLD, 1.5 V at 2.7 V,} 550 930 0 0 0.18 0.18 {}
T {so the cascode stays saturated. It turns on only once HOLD is a VGS above the ramp,} 550 944 0 0 0.18 0.18 {}
T {after the pair above has opened, so the ramp never sees VDDA.} 550 958 0 0 0.18 0.18 {}

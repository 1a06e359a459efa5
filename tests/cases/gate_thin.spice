* gate length case: a thin-oxide device whose gate is on a VDDA net
.subckt gate_thin IN OUT VDDA VSS
XM1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends

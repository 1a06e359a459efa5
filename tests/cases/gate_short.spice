* gate length case: an hv NMOS at 0.45 um whose gate is on a VDDA net
.subckt gate_short IN OUT VDDA VSS
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
XM2 OUT IN VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends

* gate length case: a device line without its length
.subckt gate_nolength IN OUT VDDA VSS
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u ng=1 m=1
.ends

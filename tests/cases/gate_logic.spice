* gate length case: a level shifter's input device on a VDDD net may be short
.subckt level_shifter IN OUT VDDA VSS
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends

* gate length case: a short device whose gate is tied to VSS never sees VDDA
.subckt gate_vss IN OUT VDDA VSS
XM1 OUT VSS VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends

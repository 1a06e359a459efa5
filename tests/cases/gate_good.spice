* gate length case: every gate on VDDA nets at or above the kit's rated length
.subckt gate_good IN OUT VDDA VSS
XM1 OUT IN VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1 m=1
XM2 OUT IN VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 m=1
.ends

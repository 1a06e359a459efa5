* a device with an unreadable area
.subckt small B0 IOUT VSS
X0 d0 refd s0 VSS sg13_hv_nmos as=1q ad=2p ps=3u pd=4u w=2u l=20u
.ends

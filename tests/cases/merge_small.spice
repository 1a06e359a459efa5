* three parallel units of one bit, one device with a private node, and capacitors
.subckt small B0 IOUT VSS
X0 d0 refd s0 VSS sg13_hv_nmos as=1p ad=2p ps=3u pd=4u w=2u l=20u
X1 s0 refd d0 VSS sg13_hv_nmos as=2p ad=1p ps=4u pd=3u w=2u l=20u
X2 d0 refd s0 VSS sg13_hv_nmos as=1p ad=2p ps=3u pd=4u w=2u l=20u
X3 d0 refd private VSS sg13_hv_nmos as=1p ad=2p ps=3u pd=4u w=2u l=20u
C0 d0 VSS 1f
C1 VSS d0 2f
C2 s0 VSS 0.5f
.ends

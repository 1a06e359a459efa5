* ramp generator: trim DAC, ramp core with its 20 pF capacitor and hold, and the ramp buffer as a unity follower

.subckt ramp_gen B0 B1 B2 B3 B4 B5 B6 B7 RSTB HOLD HOLDB RAMP VSTART IDAC ICAS IBUF VHAND VDDA VSS
xdac B0 B1 B2 B3 B4 B5 B6 B7 IIN IDAC VSS dac_array
xcore IIN RAMPC RSTB HOLD HOLDB VSTART ICAS VDDA VSS ramp_core
xbuf RAMPC RAMP RAMP IBUF VHAND VDDA VSS ramp_buffer
.ends ramp_gen

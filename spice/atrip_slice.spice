* atrip slice: one column with its pixel and reference pixel, ramp generator, bias and the logic boundary

* Logic-side pins (VDDD levels) enter through kit buffers; COMPX leaves through one.
* Bias nets and the reset line of the array's other rows are brought out for the bench's row load.
.subckt atrip_slice VDDA VDDD VSS IBIAS VSTART VRST VREFH VREFL
+ T0 T1 T2 T3 T4 T5 T6 T7 RAMP_RSTB RAMP_HOLD RSTB_IMG TXB_IMG RSTB_REF RSTB_ROWS SEL0 SEL1 SEL2 SEL3 COMPX
+ RAMP RAMPX COL LINE RD PD PD_REF FD FD_REF ROWS_RSTBA VBN VBNC VCAS VBP

* bias from the bench's 10 uA
xbias IBIAS IDAC ICAS IBUF VBN VBNC VCAS VBP VHAND VDDA VSS bias

* trim bits drive the DAC's bottom switches at logic level
xbt0 TB0 T0 VDDD VSS sg13g2_buf_1
xbt1 TB1 T1 VDDD VSS sg13g2_buf_1
xbt2 TB2 T2 VDDD VSS sg13g2_buf_1
xbt3 TB3 T3 VDDD VSS sg13g2_buf_1
xbt4 TB4 T4 VDDD VSS sg13g2_buf_1
xbt5 TB5 T5 VDDD VSS sg13g2_buf_1
xbt6 TB6 T6 VDDD VSS sg13g2_buf_1
xbt7 TB7 T7 VDDD VSS sg13g2_buf_1

* controls: kit buffer, then a level shifter whose power-on level is its PON pin
xbrr RRD RAMP_RSTB VDDD VSS sg13g2_buf_1
xbrh RHD RAMP_HOLD VDDD VSS sg13g2_buf_1
xbri RID RSTB_IMG VDDD VSS sg13g2_buf_1
xbti TID TXB_IMG VDDD VSS sg13g2_buf_1
xbrf RFD RSTB_REF VDDD VSS sg13g2_buf_1
xbrw RWD RSTB_ROWS VDDD VSS sg13g2_buf_1
xbs0 S0D SEL0 VDDD VSS sg13g2_buf_1
xbs1 S1D SEL1 VDDD VSS sg13g2_buf_1
xbs2 S2D SEL2 VDDD VSS sg13g2_buf_1
xbs3 S3D SEL3 VDDD VSS sg13g2_buf_1

* ramp held in reset and not held at power-on, pixel switches off, mux all off
xlrr RRD RAMP_RSTBA RAMP_RSTBA_B VSS VDDA VDDD VSS level_shifter
xlrh RHD RAMP_HOLDA RAMP_HOLDA_B VSS VDDA VDDD VSS level_shifter
xlri RID RSTB_IMGA RSTB_IMGA_B VDDA VDDA VDDD VSS level_shifter
xlti TID TXB_IMGA TXB_IMGA_B VDDA VDDA VDDD VSS level_shifter
xlrf RFD RSTB_REFA RSTB_REFA_B VDDA VDDA VDDD VSS level_shifter
xlrw RWD ROWS_RSTBA ROWS_RSTBA_B VDDA VDDA VDDD VSS level_shifter
xls0 S0D SEL0A SEL0A_B VSS VDDA VDDD VSS level_shifter
xls1 S1D SEL1A SEL1A_B VSS VDDA VDDD VSS level_shifter
xls2 S2D SEL2A SEL2A_B VSS VDDA VDDD VSS level_shifter
xls3 S3D SEL3A SEL3A_B VSS VDDA VDDD VSS level_shifter

* reset-drain line: VRST, VREFH, VREFL or VSS
xmux SEL0A SEL1A SEL2A SEL3A RD VRST VREFH VREFL VDDA VSS rd_mux

* ramp generator; RAMP is the buffer's output at the near end of the ramp line
xramp TB0 TB1 TB2 TB3 TB4 TB5 TB6 TB7 RAMP_RSTBA RAMP_HOLDA RAMP_HOLDA_B RAMP VSTART IDAC ICAS IBUF VHAND VDDA VSS ramp_gen

* the column reads at the far end of the ramp line (RAMPX)
xcol RAMPX COL LINE COMP VBN VBNC VCAS VBP VDDA VDDD VSS column

* image pixel and the dark reference pixel, whose transfer gate stays off
xpix RD RSTB_IMGA TXB_IMGA PD FD COL LINE VDDA VSS pixel
xref RD RSTB_REFA VDDA PD_REF FD_REF COL LINE VDDA VSS pixel

* COMP returns to the logic through a kit buffer
xbc COMPX COMP VDDD VSS sg13g2_buf_1
.ends atrip_slice

* Bench load of the read column: the ramp line, the other 127 columns and the column's other 126 rows

* COLR and LINER are the row's own column nodes, brought out so that a bench can hang
* the row's pixels there and make the other columns trip. The row's follower drains
* run from VDDA_ROW, so they stay out of the power figure.
.subckt column_load RAMP RAMPX COL LINE RD ROWS_RSTB COLR LINER VBN VBNC VCAS VBP VDDA VDDA_ROW VDDD VSS

* ramp line, 1.28 mm: 250 Ohm and 250 fF in four sections
rl1 RAMP rl1 62.5
cl1 rl1 VSS 62.5f
rl2 rl1 rl2 62.5
cl2 rl2 VSS 62.5f
rl3 rl2 rl3 62.5
cl3 rl3 VSS 62.5f
rl4 rl3 RAMPX 62.5
cl4 RAMPX VSS 62.5f

* the other 127 columns as one instance at the far end, each with its column lines.
* Cells taken with m keep no m inside: ngspice drops an inner m in every copy of a
* subcircuit once any copy of it carries m.
xrow RAMPX COLR LINER COMPR VBN VBNC VCAS VBP VDDA_ROW VDDD VSS column m=127
ccolr COLR VSS {127 * 250f}
cliner LINER VSS {127 * 250f}

* the column's other 126 rows, parked through their own reset switches, transfer gates off
xpark RD ROWS_RSTB VDDA PDP FDP COL LINE VDDA VSS pixel m=126
cpdp PDP VSS {126 * 50f}

* the read column's own wire
ccol COL VSS 250f
cline LINE VSS 250f
.ends column_load

HDR mode on the model
=====================

In an HDR row the ramp is released with the merged node (FD and the photodiode,
transfer gate on) held at VRST, and it is held 650 counts later near 1.80 V. The
exposure starts when the reset opens, and the column stays tripped while the node
lies above the held ramp. A bright pixel falls below it and releases the column,
and the logic latches the time count n. A dim pixel is converted as usual when the
exposure ends. The light in codes is then

   E = (N_TH + G - R) T_INT / (n + 1/2 - d)   (released pixel)

   E = S - R   (dim pixel)

with N_TH = 650, R the reset code, S the signal code, G the offset between a hold
count and a conversion code at the same FD, and d the release delay in clocks. On
the model G comes from the logic's own search (model/model.tcl, model::hdr_constants)
and d is the logic's latency plus the fitted delay base + root sqrt(t), t the time
from the exposure's start.

Written by scripts/hdr_report.tcl from `signoff sim sweeps/hdr_model.toml hdr_model --corner typ,slow,fast`. Every figure is from the
real-number model fitted at its corner from block runs of the schematic with the
extracted DAC array (model/blocks.tcl: the hold run for the held ramp, the hdr run
for the merged node, the static trip and the release delay). The noise floor is an
estimate, as said below.

The model's HDR parts
---------------------

The model (model/atrip_model.sv) responds only to the logic's outputs. While
txb_img is on and rstb_img off, the merged node integrates the bench's photocurrent
(photo_current). A hold computes the held level once, and each start or end of an
exposure computes when the node will cross the static trip level and schedules comp's
rise a release delay later. A node that lies below that level when the exposure
starts releases the column at once, so the logic sees the early case.

================================ ================================================================ =======================================
Part                             Equation                                                         Parameters
================================ ================================================================ =======================================
merged node                      V = V0 - I t / C, V0 = VRST + kick when its reset opens          merged_capacitance, merged_kick
held ramp                        the ramp at the hold, plus a step, then a drift                  hold_step, hold_drift
static trip                      released while held >= trip_level(V) + shift                     static_trip_shift
release                          comp rises base + root sqrt(t) after the crossing                hold_release_base, hold_release_root
================================ ================================================================ =======================================

The hold run (model/blocks.tcl) releases the ramp generator at trim 192 from a
settled DAC under the row load and holds it at count 650 through the hold switch's
level shifter. The hdr run holds a ramp at 1.80 V through the ramp line, with five
columns side by side, each with its own pixel, parked rows and a photocurrent that
releases it near 20, 80, 320, 1280 and 3200 clocks into the exposure. The merged
nodes are reset to VRST through RD while the ramp falls at 20 mV/us and holds, as in
the logic's row. Each node's fall gives the capacitance and the kick, and the node's
level when comp rises gives the static trip level and the release delay by least
squares over the columns. The static trip shift is the held level less the moving
trip level (trip_offset, trip_gain, trip_bow) at that node level, and it is the
part of G that the moving ramp's trip does not carry. The time held counts from the
exposure's start, since the hold before it is the same in every row.

A bench asks for the HDR runs with the mode hdr of model::prepare (the slice and
make hdr_model do, the inl bench does not), and calls the model like this:

.. code-block:: tcl

   source model/model.tcl
   set folder $env(SIGNOFF_DIR)
   lassign [model::prepare $folder $env(SIGNOFF_VDDD) hdr] runs parameters fitted residuals
   set image [model::compile $folder]
   # G from the logic's search on the model, the latency and the fitted delay
   set constants [model::hdr_constants $image $parameters $folder]
   set d [hdr::delay_clocks [dict get $constants latency] [dict get $constants base] \
       [dict get $constants root] $n]
   # one row at 2 nA and T_INT = 512, from the merged node's and FD's reset
   # levels that a transistor run measured ("" for the model's own)
   set row [model::hdr_row $image $parameters $folder 2e-9 512 2.3055 2.3094]
   # dict: flag n R S cds g g_edge d E expected

model::hdr_row measures G before its row, as a row with g_req does, and computes E
with the same formula as the transistors' (hdr::light). expected is I T_INT / C in
codes at the model's calibrated gain, with the fitted C.

Fitted HDR parameters
---------------------

==================================================== ========== ========== ==========
figure                                               typ        slow       fast      
==================================================== ========== ========== ==========
merged node, FD with photodiode (fF)                 92.68      96.66      88.86     
merged node's kick at its reset (mV)                 5.62       5.23       6.23      
held ramp step at the hold (mV)                      -0.825     -0.803     -0.913    
held ramp drift (mV over 204.8 us)                   0.000      -0.000     0.014     
static trip less the moving trip (mV)                13.88      11.86      15.48     
release delay base (ns)                              26.2       18.5       25.0      
release delay root (ns per root us)                  89.9       95.2       108.1     
release fit, worst residual (mV of node)             -0.082     0.342      0.213     
G from the logic's search on the model (codes)       18         17         20        
G search ended at a window's end                     0          0          0         
logic latency (clocks)                               0          0          0         
d at n = 20 (clocks)                                 2.34       2.30       2.69      
d at n = 4096 (clocks)                               26.25      27.63      31.44     
==================================================== ========== ========== ==========

Transfer curve and dynamic range
--------------------------------

Eight decades of photocurrent, 20 points a decade, are swept on the model at
T_INT = 4096 and 2048 clocks, and each E is compared with I T_INT / C at the
model's calibrated gain and fitted C (doc/hdr_transfer.png). The accurate range is
measured: the longest run of neighbouring released points with n from 20 clocks
to T_INT whose E lies within 5 %. The linear range is the largest dim E over the
noise floor, and the floor is estimated from .noise (the CDS pair of doc/noise.rst)
with the kTC noise of the two resets that HDR does not cancel, the merged node's
before S and the FD's before R. The dynamic range runs from the floor's photocurrent
at T_INT to the top of the accurate range, so it is an estimate too.

==================================================== ========== ========== ==========
figure                                               typ        slow       fast      
==================================================== ========== ========== ==========
accurate range at 4096, measured (dB)                46.0       46.0       46.0      
accurate range at 4096, from (A)                     2.51e-10   2.51e-10   2.51e-10  
accurate range at 4096, to (A)                       5.01e-08   5.01e-08   5.01e-08  
worst error inside it at 4096 (%)                    -1.65      -1.81      1.56      
points with n inside, beyond 5 %, at 4096            0          0          0         
accurate range at 2048, measured (dB)                40.0       40.0       40.0      
worst error inside it at 2048 (%)                    -1.65      -1.81      1.56      
points with n inside, beyond 5 %, at 2048            0          0          0         
largest dim E at 4096, measured (codes)              492        473        510       
noise floor of E, estimated (codes rms)              0.541      0.513      0.577     
linear range at 4096, estimated (dB)                 59.2       59.3       58.9      
dynamic range at 4096, estimated (dB)                106.2      106.3      106.0     
dynamic range at 2048, estimated (dB)                100.2      100.3      100.0     
==================================================== ========== ========== ==========

Noise in electrons
------------------

The CDS pair's estimate of doc/noise.rst is taken at every corner. The FD
capacitance is the fitted merged node less the bench photodiode's 50 fF.

==================================================== ========== ========== ==========
figure                                               typ        slow       fast      
==================================================== ========== ========== ==========
FD capacitance (fF)                                  42.68      46.66      38.86     
kTC of the merged node (mV rms)                      0.211      0.190      0.236     
kTC of FD (mV rms)                                   0.312      0.274      0.357     
image conversion, CDS pair at FD (e- rms)            104        114        95        
HDR dim pixel, E = S - R at the merged node (e- rms) 314        310        321       
==================================================== ========== ========== ==========

Block runs
----------

==================================================== ========== ========== ==========
figure                                               typ        slow       fast      
==================================================== ========== ========== ==========
hold run, CPU (s)                                    8.6        13.0       10.5      
hold run, timepoints                                 2074       2110       2021      
hdr run, CPU (s)                                     21.3       27.5       18.5      
hdr run, timepoints                                  2643       2599       2755      
every block run of the corner, CPU (s)               78.9       105.4      79.2      
==================================================== ========== ========== ==========


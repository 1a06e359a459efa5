The model's fit at the three corners
====================================

Written by scripts/model_table.tcl from `signoff sim sweeps/model.toml model --corner typ,slow,fast`. The block runs simulate the
schematic of every block and the extracted DAC array. The residuals compare each fit
with the block runs that it was made from, and the trim is the model's whole
power-up search.

Figures and residuals
---------------------

======================== ================ ================ ================
name                     typ              slow             fast            
======================== ================ ================ ================
slope_worst_pct          0.4255           0.3722           0.5356          
shape_worst_pct          -0.001719        -0.001346        0.00206         
buffer_offset_worst_mv   0.007232         0.009097         0.008852        
trip_worst_mv            0.003            0.001833         0.03267         
kick_worst_mv            0.4167           0.3133           0.4337          
dac_rest_na              0.4347           0.1015           8.124           
release_delay_spread_ns  8.269            7.74             9.296           
ramp_v0_spread_mv        0.5708           0.5273           0.5996          
slope_mv_us_at_trim      20.2962          19.9888          20.4069         
trip_gain                1.00656          0.99979          1.01049         
trip_delay_ns            152.1            157.3            147.3           
trim_model               195              212              176             
cpu_s                    84.7             110.7            88.7            
timepoints               13110            12872            13220           
======================== ================ ================ ================

Fitted parameters (SI units)
----------------------------

======================== ================ ================ ================
name                     typ              slow             fast            
======================== ================ ================ ================
ramp_v0                  2.44815          2.4483           2.44805         
slope_per_amp            1557390000.0     1415810000.0     1730150000.0    
dac_bit0                 6.68308e-8       6.65947e-8       6.70109e-8      
dac_bit1                 1.33662e-7       1.3319e-7        1.34022e-7      
dac_bit2                 2.67325e-7       2.6638e-7        2.68046e-7      
dac_bit3                 5.34651e-7       5.32761e-7       5.36093e-7      
dac_bit4                 1.0693e-6        1.06552e-6       1.07219e-6      
dac_bit5                 2.13861e-6       2.13105e-6       2.14441e-6      
dac_bit6                 4.27722e-6       4.2621e-6        4.28891e-6      
dac_bit7                 8.55449e-6       8.52421e-6       8.57829e-6      
shape_e1                 -0.000888946     -0.000880904     -0.000728542    
shape_e2                 0.000557713      0.000655804      0.000373799     
release_delay            1.45025e-8       1.87391e-8       1.41384e-8      
buffer_offset            1.17888e-5       1.92336e-5       1.52752e-5      
buffer_offset_slope      -3.53779e-5      -2.64543e-5      -3.97371e-5     
buffer_lag               3.65563e-8       3.8277e-8        3.58574e-8      
trip_offset              -0.018022        -0.00761866      -0.0250274      
trip_gain                1.00656          0.999794         1.01049         
trip_bow                 0.0161619        0.0049032        0.0257097       
trip_delay               1.521e-7         1.57283e-7       1.47283e-7      
kick_offset              0.00863633       0.00615667       0.0108553       
kick_slope               0.00247333       -0.00012         0.00325167      
======================== ================ ================ ================

Block runs (CPU seconds, timepoints)
------------------------------------

======================== ================ ================ ================
name                     typ              slow             fast            
======================== ================ ================ ================
ramp                     18.6577 s, 2989  27.8926 s, 2978  24.0932 s, 2959 
dac                      4.59242 s, 0     6.52271 s, 0     4.18743 s, 0    
trip_2p3_20              7.75296 s, 1561  13.0085 s, 1540  11.2759 s, 1597 
trip_2p0_20              12.1883 s, 1793  11.8261 s, 1756  10.3898 s, 1797 
trip_1p7_20              10.6514 s, 2092  12.3519 s, 2048  10.8891 s, 2108 
trip_2p3_40              8.7537 s, 1462   13.8508 s, 1428  9.55407 s, 1504 
trip_2p0_40              12.1143 s, 1532  12.3365 s, 1491  8.50228 s, 1561 
trip_1p7_40              9.99717 s, 1681  12.8815 s, 1631  9.76884 s, 1694 
======================== ================ ================ ================


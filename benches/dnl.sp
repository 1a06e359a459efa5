* dac_array: DNL at every code step inside the trim range, with mismatch drawn per unit

.param vdd=3.3 vddd=1.2

vdda vdda 0 {vdd}

* reference current as the bias block delivers it, and IOUT held where the
* ramp core's PMOS diode sits
iref vdda iref 2u
vout iout_s 0 {vdd - 1}
rout iout_s iout 100

* trim code from one swept source, a bit each through 1 kOhm
vcode code 0 0
bb0 b0_s 0 v = {vddd} * (floor(floor(v(code) + 0.5) / 1) - 2 * floor(floor(v(code) + 0.5) / 2))
bb1 b1_s 0 v = {vddd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
bb2 b2_s 0 v = {vddd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
bb3 b3_s 0 v = {vddd} * (floor(floor(v(code) + 0.5) / 8) - 2 * floor(floor(v(code) + 0.5) / 16))
bb4 b4_s 0 v = {vddd} * (floor(floor(v(code) + 0.5) / 16) - 2 * floor(floor(v(code) + 0.5) / 32))
bb5 b5_s 0 v = {vddd} * (floor(floor(v(code) + 0.5) / 32) - 2 * floor(floor(v(code) + 0.5) / 64))
bb6 b6_s 0 v = {vddd} * (floor(floor(v(code) + 0.5) / 64) - 2 * floor(floor(v(code) + 0.5) / 128))
bb7 b7_s 0 v = {vddd} * (floor(floor(v(code) + 0.5) / 128) - 2 * floor(floor(v(code) + 0.5) / 256))
rb0 b0_s b0 1k
rb1 b1_s b1 1k
rb2 b2_s b2 1k
rb3 b3_s b3 1k
rb4 b4_s b4 1k
rb5 b5_s b5 1k
rb6 b6_s b6 1k
rb7 b7_s b7 1k

xdac b0 b1 b2 b3 b4 b5 b6 b7 iout iref 0 dac_array

.control
* both sweeps go to the run folder, and benches/dnl.tcl takes the DNL from them.
* wrdata's default 9 digits round the current by about 1e-6 LSB, as much as the
* DNL of nominal devices, so we write 15.
set numdgt=15
dc vcode 0 255 255
wrdata dnl_ends.txt i(vout)
dc vcode 165 229 1
wrdata dnl_steps.txt i(vout)

* CPU time for the CI log
rusage time
.endc
.end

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
* endpoints first: the LSB is the mean step over the whole range
dc vcode 0 255 255
let ends = -i(vout)
let lsb = (ends[1] - ends[0]) / 255
set lsb_a = "$&lsb"
let full_na = ends[1] * 1e9
set full_a = "$&full_na"

* codes 165 to 229: the step into code k is element k - 166
dc vcode 165 229 1
let lsb = $lsb_a
let current = -i(vout)
let step = current[1,64] - current[0,63]
let dnl = step / lsb - 1
let worst = vecmax(abs(dnl))
let at = 0
let index = 0
while index < length(dnl)
  if abs(dnl[index]) > abs(dnl[at])
    let at = index
  end
  let index = index + 1
end
let worst_code = at + 166
let carry = dnl[192 - 166]
let lsb_na = lsb * 1e9

echo "dnl_worst_lsb = $&worst"
echo "dnl_worst_code = $&worst_code"
echo "dnl_carry192_lsb = $&carry"
echo "lsb_na = $&lsb_na"
echo "full_scale_na = $full_a"

* CPU time for the CI log
rusage time
.endc
.end

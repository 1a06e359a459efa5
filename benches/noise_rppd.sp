* atrip: thermal noise of the kit's rppd resistor in .noise against 4kTR

.lib cornerRES.lib res_typ
.temp 27
iin 0 top dc 1u ac 1
xr top 0 0 rppd w=0.5u l=20u m=1 b=0

.control
op
let rppd_ohm = v(top) / 1u
let expected = sqrt(4 * boltz * (27 + 273.15) * rppd_ohm)
print rppd_ohm
set expected = "$&expected"
noise v(top) iin lin 3 100k 1meg 1
setplot previous
let rppd_noise_ratio = onoise_spectrum[2] / $expected
print rppd_noise_ratio
setplot next
print all
rusage time
.endc

.end

* jonbuf input-referred noise density
.include cells/jonbuf.spice

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
* The source and load resistors are noiseless, so the densities are the
* buffer's own.
VIN src 0 dc {vdd/2} ac 1
RS src inp 1k noisy=0

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k noisy=0
CL out mid 20p

* RPPD PROBE
* A lone rppd bar, biased by a noiseless current, checks that the kit's
* poly resistor model makes thermal noise in this simulator.
ITEST 0 rtest dc 1u ac 1
XRTEST rtest 0 0 rppd w=1u l=20u b=0

* TEMPERATURE PROBE
BTEMP celsius 0 v=temper
RTEMP celsius 0 1

* KLU returns no noise vectors, so the noise analyses run on Sparse.
.option sparse

.control
set wr_singlescale
set wr_vecnames

* BUFFER
* With dec 10 from 10 Hz, points 20, 40 and 50 fall on 1 kHz, 100 kHz and 1 MHz.
noise v(out) vin dec 10 10 100meg
setplot noise1
let input_nv = 1e9*inoise_spectrum
let output_nv = 1e9*onoise_spectrum
let spot_1khz_hz = frequency[20]
let spot_100khz_hz = frequency[40]
let spot_1mhz_hz = frequency[50]
let input_1khz_nv = input_nv[20]
let input_100khz_nv = input_nv[40]
let input_1mhz_nv = input_nv[50]
print spot_1khz_hz spot_100khz_hz spot_1mhz_hz input_1khz_nv input_100khz_nv input_1mhz_nv
wrdata noise.txt input_nv output_nv
setplot noise2
let output_total_uv = 1e6*onoise_total
print output_total_uv

* RPPD CHECK
* The ratio of the bar's noise power to 4kTR is 1 for a resistor that makes
* thermal noise. Its resistance and temperature are carried over in variables,
* because the noise analysis opens a plot of its own.
op
let rppd_ohm = v(rtest)/1u
let temp_k = v(celsius) + 273.15
print rppd_ohm
set rppd_ohm = "$&rppd_ohm"
set temp_k = "$&temp_k"
noise v(rtest) itest lin 1 1k 1k
let rppd_noise_ratio = onoise_spectrum^2/(4*boltz*$temp_k*$rppd_ohm)
print rppd_noise_ratio
.endc

.end

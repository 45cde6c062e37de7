* jonbuf spectrum of a 0.8 Vpp 100 kHz sine at mid-supply
.include cells/jonbuf.spice

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VIN src 0 dc {vdd/2} sin({vdd/2} 0.4 100k)
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out
set wr_singlescale
set wr_vecnames
set fourgridsize=1000

* RECORD
* The time step is 40 us / 4096, so the last 4096 samples of the linearized
* record hold exactly four periods and the fft needs no window and no padding.
tran 9.765625n 80u 40.009765625u 9.765625n
fourier 100k v(out)

* SPECTRUM
* ngspice labels the bins in steps of 1/((N - 1) dt), not 1/(N dt), so the
* harmonic number is taken from the bin index, four bins to a period.
linearize v(out)
set specwindow=none
fft v(out)
let magnitude = mag(v(out))
let harmonic = vector(length(magnitude))/4
let spectrum_dbc = db(magnitude/magnitude[4])
let fft_bins = length(magnitude)
let h2_dbc = spectrum_dbc[8]
let h3_dbc = spectrum_dbc[12]
let h4_dbc = spectrum_dbc[16]
let h5_dbc = spectrum_dbc[20]
print fft_bins h2_dbc h3_dbc h4_dbc h5_dbc
wrdata thd_spectrum.txt harmonic spectrum_dbc
.endc

.end

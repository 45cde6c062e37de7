* jonbuf distortion of a 0.8 Vpp 100 kHz sine at mid-supply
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

* SPECTRA
* fourier reads the last period of a plot, so each of the five periods
* after the first three is cut out into a plot of its own.
set fourgridsize=1000
tran 2n 80u 0 10n
setplot const
let period = 0
while period < 5
  setplot tran1
  let cut-tstart = 29.9e-6 + 10e-6*period
  let cut-tstop = 40e-6 + 10e-6*period
  cutout v(out)
  fourier 100k v(out)
  let period = period + 1
end
.endc

.end

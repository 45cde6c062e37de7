* jonbuf model distortion of a sine at mid-supply in unity gain
.include jonbuf_model.spice
.include record.spice
.csparam freq = {freq}

* SPARSE mis-solves the model in some benches, so the model runs on KLU.
.options rshunt=1e10 klu reltol=1e-4 method=gear

N1 vdd 0 ib inp out out jonbuf_model

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VIN src 0 dc {vdd/2} sin({vdd/2} {amplitude/2} {freq})
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
pre_osdi jonbuf.osdi
save out src

* SPECTRA
* fourier reads the last period of a plot, so each of the five periods
* after the first three is cut out into a plot of its own. fourier prints
* six digits unless told otherwise, too few for a 0.02 % amplitude error.
set fourgridsize=1000
set numdgt=10
let period = 1/freq
let tstep = period/5000
let tstop = 8*period
let tmax = period/1000
tran $&tstep $&tstop 0 $&tmax
setplot const
let cycle = 0
while cycle < 5
  setplot tran1
  let cut-tstart = (2.99 + cycle)*period
  let cut-tstop = (4 + cycle)*period
  cutout v(out) v(src)
  fourier $&freq v(out) v(src)
  let cycle = cycle + 1
end
.endc

.end

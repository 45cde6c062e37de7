* jonbuf quiescent supply current at one supply and temperature
.include cells/jonbuf.spice
.csparam supply = {vdd}

X1 vdd 0 ib inp out out jonbuf

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

* TEMPERATURE PROBE
* A behavioural source outside the buffer records the temperature of the run.
BTEMP celsius 0 v=temper
RTEMP celsius 0 1

.control
save vdd#branch celsius
set wr_singlescale
set wr_vecnames

* SUPPLY CURRENT
* The current is averaged over a settled transient rather than read from
* the operating point, which can fall back to a transient of its own.
tran 10n 10u 0 50n
meas tran supply_avg avg i(vdd) from=5u to=10u
meas tran temp_c avg v(celsius) from=5u to=10u
let iq_ua = -1e6*supply_avg
let supply_v = supply
print supply_v temp_c iq_ua
let supply_ua = -1e6*i(vdd)
wrdata iq_wave.txt supply_ua
echo "supply_v $&supply_v" > iq_point.txt
echo "temp_c $&temp_c" >> iq_point.txt
echo "iq_ua $&iq_ua" >> iq_point.txt
.endc

.end

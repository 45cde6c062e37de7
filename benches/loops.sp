* jonbuf step responses of the replica loop and the two FVF super-cascodes
.include cells/jonbuf.spice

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

* TEST STEPS
* Each step adds to the current that sets its loop: Iref at D, and the
* followers' bias at YP and YN. They are small enough to keep each loop linear
* and come one after another, with 10 us for each loop to settle.
IRD 0 x1.xcore.xout.d pwl(0 0 10u 0 10.01u 0.2u)
IFP x1.xcore.xout.yp 0 pwl(0 0 20u 0 20.01u 20n)
IFN 0 x1.xcore.xout.yn pwl(0 0 30u 0 30.01u 20n)

.control
save x1.xcore.xout.nb x1.xcore.xout.sp x1.xcore.xout.sn
set wr_singlescale
set wr_vecnames
tran 2n 40u 0 2n
wrdata loops_wave.txt v(x1.xcore.xout.nb) v(x1.xcore.xout.sp) v(x1.xcore.xout.sn)
echo "replica 10e-6 v(x1.xcore.xout.nb)" > loops_steps.txt
echo "source 20e-6 v(x1.xcore.xout.sp)" >> loops_steps.txt
echo "sink 30e-6 v(x1.xcore.xout.sn)" >> loops_steps.txt
.endc

.end

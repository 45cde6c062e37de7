* jonbuf block admittances in place, loop broken at INN
.include benches/model/core_probed.sp
.csparam supply = {vdd}

X1 vdd 0 ib inp inn out gp dpb dnb jonbuf_core_probed

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IB vdd ib 10u

* INPUT
VIN src 0 {vdd/2}
RS src inp 1k

* LOOP BREAK
* The inductor closes the loop for the operating point, and the capacitor
* takes the test signal to INN, as in the ac bench.
LB out inn 1G
CB probe inn 1
VAC probe 0 dc 0 ac 1

* TEST CURRENTS INTO GP, OUT, DPB AND DNB
ITESTGP 0 gp dc 0 ac 0
ITESTOUT 0 out dc 0 ac 0
ITESTDPB 0 dpb dc 0 ac 0
ITESTDNB 0 dnb dc 0 ac 0

* LOAD
VMID mid 0 {vdd/2}
RL out mid 2k
CL out mid 20p

.control
save out inn inp gp dpb dnb ib i(v.x1.vsum) i(v.x1.vcompn) i(v.x1.vcompp) i(v.x1.voutgp) i(v.x1.voutout) i(v.x1.voutvdd)

* OPERATING POINT
op
let out_dc_v = v(out)
let gp_dc_v = v(gp)
let iqo_ua = 1e6*i(v.x1.voutvdd)
let vbias_v = v(ib)
print out_dc_v gp_dc_v iqo_ua vbias_v

* RUN A: SIGNAL AT INN
ac dec 1 10 1meg
let a_vid = v(inp) - v(inn)
let a_gp = v(gp)
let a_out = v(out)
let a_dpb = v(dpb)
let a_dnb = v(dnb)
let a_sum = i(v.x1.vsum)
let a_compn = -i(v.x1.vcompn)
let a_compp = -i(v.x1.vcompp)
let a_idn = i(v.x1.vcompn)
let a_idp = i(v.x1.vcompp)
let a_outgp = -i(v.x1.voutgp)
let a_outout = i(v.x1.voutout)
let a_loop = -v(out)/v(inn)

* RUN B: CURRENT INTO GP
alter vac ac = 0
alter itestgp ac = 1
ac dec 1 10 1meg
let b_gp = v(gp)
let b_out = v(out)
let b_sum = i(v.x1.vsum)
let b_idn = i(v.x1.vcompn)
let b_idp = i(v.x1.vcompp)
let b_outgp = -i(v.x1.voutgp)
let b_outout = i(v.x1.voutout)

* RUN C: CURRENT INTO OUT
alter itestgp ac = 0
alter itestout ac = 1
ac dec 1 10 1meg
let c_gp = v(gp)
let c_out = v(out)
let c_outgp = -i(v.x1.voutgp)
let c_outout = i(v.x1.voutout)

* RUN D: CURRENT INTO DPB
alter itestout ac = 0
alter itestdpb ac = 1
ac dec 1 10 1meg
let d_gp = v(gp)
let d_sum = i(v.x1.vsum)
let d_idn = 1 + i(v.x1.vcompn)
let d_idp = i(v.x1.vcompp)

* RUN E: CURRENT INTO DNB
alter itestdpb ac = 0
alter itestdnb ac = 1
ac dec 1 10 1meg
let e_gp = v(gp)
let e_sum = i(v.x1.vsum)
let e_idn = i(v.x1.vcompn)
let e_idp = 1 + i(v.x1.vcompp)

* BLOCK ALGEBRA
* Summing stage: current out into GP = ysum_in vid + ysum_out v(gp)
* + hcn idn + hcp idp, where idn and idp are the currents into DPB and DNB
* from the compensation and the test sources, which XMNC2 and XMPC2 carry
* into GP. Output block: current into GP = y11 v(gp) + y12 v(out), current
* out at OUT = y21 v(gp) + y22 v(out). Runs B to E have no signal at the
* input. Runs A to D are read from their plots, ac1 to ac4, and run E is
* the current plot. Runs B, D and E give three equations in ysum_out, hcn
* and hcp, solved by Cramer's rule.
let det = ac2.b_gp*(ac4.d_idn*e_idp - ac4.d_idp*e_idn) - ac2.b_idn*(ac4.d_gp*e_idp - ac4.d_idp*e_gp)
+ + ac2.b_idp*(ac4.d_gp*e_idn - ac4.d_idn*e_gp)
let ysum_out = (ac2.b_sum*(ac4.d_idn*e_idp - ac4.d_idp*e_idn) - ac2.b_idn*(ac4.d_sum*e_idp - ac4.d_idp*e_sum)
+ + ac2.b_idp*(ac4.d_sum*e_idn - ac4.d_idn*e_sum))/det
let hcn = (ac2.b_gp*(ac4.d_sum*e_idp - ac4.d_idp*e_sum) - ac2.b_sum*(ac4.d_gp*e_idp - ac4.d_idp*e_gp)
+ + ac2.b_idp*(ac4.d_gp*e_sum - ac4.d_sum*e_gp))/det
let hcp = (ac2.b_gp*(ac4.d_idn*e_sum - ac4.d_sum*e_idn) - ac2.b_idn*(ac4.d_gp*e_sum - ac4.d_sum*e_gp)
+ + ac2.b_sum*(ac4.d_gp*e_idn - ac4.d_idn*e_gp))/det
let ysum_in = (ac1.a_sum - ysum_out*ac1.a_gp - hcn*ac1.a_idn - hcp*ac1.a_idp)/ac1.a_vid
let dety = ac2.b_gp*ac3.c_out - ac3.c_gp*ac2.b_out
let y11 = (ac2.b_outgp*ac3.c_out - ac3.c_outgp*ac2.b_out)/dety
let y12 = (ac2.b_gp*ac3.c_outgp - ac3.c_gp*ac2.b_outgp)/dety
let y21 = (ac2.b_outout*ac3.c_out - ac3.c_outout*ac2.b_out)/dety
let y22 = (ac2.b_gp*ac3.c_outout - ac3.c_gp*ac2.b_outout)/dety
let zcompn = (ac1.a_dpb - ac1.a_out)/ac1.a_compn
let zcompp = (ac1.a_dnb - ac1.a_out)/ac1.a_compp
let w = 2*pi*real(frequency)

* MODEL FIGURES
* Index 0 is 10 Hz, where conductances are read, and index 5 is 1 MHz,
* where capacitances are.
let gm1_us = -1e6*real(ysum_in[0])
let gsum_us = -1e6*real(ysum_out[0])
let gout_gp_us = 1e6*real(y11[0] + y12[0])
let r1_mohm = 1/(gsum_us + gout_gp_us)
let csum_pf = -1e12*imag(ysum_out[5])/w[5]
let cf_pf = -1e12*imag(y12[5])/w[5]
let gf_us = -1e6*real(y12[0])
let cout_gp_pf = 1e12*imag(y11[5] + y12[5])/w[5]
let ccn_pf = -1e12/(w[5]*imag(zcompn[5]))
let rzn_kohm = 1e-3*real(zcompn[5])
let hcn_ratio = real(hcn[0])
let ccp_pf = -1e12/(w[5]*imag(zcompp[5]))
let rzp_kohm = 1e-3*real(zcompp[5])
let hcp_ratio = real(hcp[0])
let gm2_ms = -1e3*real(y21[0])
let r2_kohm = -1e-3/real(y22[0])
let cout_out_pf = -1e12*imag(y22[5])/w[5] - cf_pf
let loop_low_db = db(ac1.a_loop[0])
print gm1_us gsum_us gout_gp_us r1_mohm csum_pf cout_gp_pf cf_pf gf_us loop_low_db
print ccn_pf rzn_kohm hcn_ratio ccp_pf rzp_kohm hcp_ratio gm2_ms r2_kohm cout_out_pf

* FIRST STAGE AT THE INPUT ENDS
* Runs A and B again with the input at 0.2 V (plots ac6 and ac7) and at
* VDD - 0.2 V (ac8 and ac9). At 10 Hz the Miller path carries nothing, so
* the shares of DPB and DNB drop out.
alter itestdnb ac = 0
alter vin dc = 0.2
alter vac ac = 1
alter itestgp ac = 0
op
ac dec 1 10 1meg
let a_vid = v(inp) - v(inn)
let a_gp = v(gp)
let a_sum = i(v.x1.vsum)
alter vac ac = 0
alter itestgp ac = 1
ac dec 1 10 1meg
let ysum_out = i(v.x1.vsum)/v(gp)
let ysum_in = (ac6.a_sum - ysum_out*ac6.a_gp)/ac6.a_vid
let gm1_low_us = -1e6*real(ysum_in[0])
print gm1_low_us

alter vin dc = supply - 0.2
alter vac ac = 1
alter itestgp ac = 0
op
ac dec 1 10 1meg
let a_vid = v(inp) - v(inn)
let a_gp = v(gp)
let a_sum = i(v.x1.vsum)
alter vac ac = 0
alter itestgp ac = 1
ac dec 1 10 1meg
let ysum_out = i(v.x1.vsum)/v(gp)
let ysum_in = (ac8.a_sum - ysum_out*ac8.a_gp)/ac8.a_vid
let gm1_high_us = -1e6*real(ysum_in[0])
print gm1_high_us
.endc

.end

* jonbuf review, input pair gm from 0 V to VDD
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

.control
set wr_singlescale
set wr_vecnames
save inp out
+ @n.x1.xcore.xinput.xmp1a.nsg13_lv_pmos[gm] @n.x1.xcore.xinput.xmp1b.nsg13_lv_pmos[gm] @n.x1.xcore.xinput.xmp1c.nsg13_lv_pmos[gm] @n.x1.xcore.xinput.xmp1d.nsg13_lv_pmos[gm]
+ @n.x1.xcore.xinput.xmp2a.nsg13_lv_pmos[gm] @n.x1.xcore.xinput.xmp2b.nsg13_lv_pmos[gm] @n.x1.xcore.xinput.xmp2c.nsg13_lv_pmos[gm] @n.x1.xcore.xinput.xmp2d.nsg13_lv_pmos[gm]
+ @n.x1.xcore.xinput.xmn1a.nsg13_lv_nmos[gm] @n.x1.xcore.xinput.xmn1b.nsg13_lv_nmos[gm] @n.x1.xcore.xinput.xmn1c.nsg13_lv_nmos[gm] @n.x1.xcore.xinput.xmn1d.nsg13_lv_nmos[gm]
+ @n.x1.xcore.xinput.xmn2a.nsg13_lv_nmos[gm] @n.x1.xcore.xinput.xmn2b.nsg13_lv_nmos[gm] @n.x1.xcore.xinput.xmn2c.nsg13_lv_nmos[gm] @n.x1.xcore.xinput.xmn2d.nsg13_lv_nmos[gm]

* INPUT SWEEP
* The gm of a pair is half the sum of its two devices' gm, each drawn as four
* units.
dc vin 0 $&supply 10m
let gm_p_us = 1e6*(@n.x1.xcore.xinput.xmp1a.nsg13_lv_pmos[gm] + @n.x1.xcore.xinput.xmp1b.nsg13_lv_pmos[gm] + @n.x1.xcore.xinput.xmp1c.nsg13_lv_pmos[gm] + @n.x1.xcore.xinput.xmp1d.nsg13_lv_pmos[gm]
+ + @n.x1.xcore.xinput.xmp2a.nsg13_lv_pmos[gm] + @n.x1.xcore.xinput.xmp2b.nsg13_lv_pmos[gm] + @n.x1.xcore.xinput.xmp2c.nsg13_lv_pmos[gm] + @n.x1.xcore.xinput.xmp2d.nsg13_lv_pmos[gm])/2
let gm_n_us = 1e6*(@n.x1.xcore.xinput.xmn1a.nsg13_lv_nmos[gm] + @n.x1.xcore.xinput.xmn1b.nsg13_lv_nmos[gm] + @n.x1.xcore.xinput.xmn1c.nsg13_lv_nmos[gm] + @n.x1.xcore.xinput.xmn1d.nsg13_lv_nmos[gm]
+ + @n.x1.xcore.xinput.xmn2a.nsg13_lv_nmos[gm] + @n.x1.xcore.xinput.xmn2b.nsg13_lv_nmos[gm] + @n.x1.xcore.xinput.xmn2c.nsg13_lv_nmos[gm] + @n.x1.xcore.xinput.xmn2d.nsg13_lv_nmos[gm])/2
let gm_total_us = gm_p_us + gm_n_us
let out_minus_inp_mv = 1e3*(v(out) - v(inp))
wrdata sweep.txt gm_p_us gm_n_us gm_total_us out_minus_inp_mv
let points = length(gm_total_us)
let supply_v = supply
print supply_v points
.endc

.end

regramp: regulator, mirror and core with no crystal on a 1 ms supply ramp, I0 at the end over I0start

.include bench/crystal.spice
* Blocks that a configuration of one drawn block does not list.
.include build/netlist/xosc_mirror.spice
.include build/netlist/xosc_core.spice
.include build/netlist/xosc_clkext.spice

* A slow ramp gives the regulator's zero-current state every chance to hold: with no
* crystal there is no swing to disturb it, so I0 at the end shows whether the
* start-up path lifts the loop on its own. EN and RANGE follow the supply.

* SUPPLY AND CONTROLS (32 MHz range, the larger I0)
vdd vdd 0 pwl(0 0 1m {vdd})
venb enb 0 0
vrqb rqb 0 0

* BLOCKS
* I0 is read through vi0, between the mirror's output and the core's drain.
xreg xi vdd enb vbp ampok sur vdd 0 xosc_reg
xmirror vbp xo_mirror iclk vdd rqb vdd 0 xosc_mirror
vi0 xo_mirror xo 0
xcore xi xo vdd rqb vdd enb vdd 0 xosc_core
xclkext xi iclk vdd enb clk_raw vdd 0 xosc_clkext
xw_vbp vbp 0 cparasitic c=30f
xw_iclk iclk 0 cparasitic c=15f
xw_xi xi 0 cparasitic c=40f
xw_xo xo 0 cparasitic c=40f
cclk clk_raw 0 10f

* PACKAGE AND C0, NO MOTIONAL BRANCH
xpackage xi xo pa pb vdd package
c0 pa pb 2p

* R6 COPY
* The extracted regulator is flat and renumbered, so R6 is measured on a copy of its series
* units at the same corner and temperature. A test keeps the copy equal to the schematic.
.param r6_w=0.5e-6 r6_l=15.345e-6 r6_b=0
xcopy_r6_1 r6_top r6_1 0 rppd w={r6_w} l={r6_l} b={r6_b} m=1
xcopy_r6_2 r6_1 r6_2 0 rppd w={r6_w} l={r6_l} b={r6_b} m=1
xcopy_r6_3 r6_2 r6_3 0 rppd w={r6_w} l={r6_l} b={r6_b} m=1
xcopy_r6_4 r6_3 0 0 rppd w={r6_w} l={r6_l} b={r6_b} m=1
vr6 r6_top 0 dc 0.1

btemp tc 0 v=temper
rtemp tc 0 1meg
.options reltol=1e-4

.control
save v(tc) i(vi0) i(vr6)
tran 0.5u 1.1m 0 0.5u
meas tran i0end avg i(vi0) from=1.05m to=1.1m
meas tran ir6 avg i(vr6) from=1.05m to=1.1m
meas tran tcend avg v(tc) from=1.05m to=1.1m
let ut = 1.380649e-23*(tcend+273.15)/1.602176634e-19
let r6 = -0.1/ir6
* I0start = K_i U_T ln(K_w) / R6 with K_i = 100 and K_w = 16; R6 carries both halves of
* M8, hence the factor 2, as in the rn benches.
let i0start = 100*ut*ln(16)/(2*r6)
let i0_ua = i0end*1e6
let i0start_ua = i0start*1e6
let i0_ratio = i0end/i0start
echo "i0_ua = $&i0_ua"
echo "i0start_ua = $&i0start_ua"
echo "i0_ratio = $&i0_ratio"
.endc
.end

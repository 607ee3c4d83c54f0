sat12: core, mirror and regulator at the regulated amplitude, saturation margins of M1 and M2, 12 MHz range

.include bench/crystal.spice

* The crystal's motional branch is a 12 MHz sine current between the package pins; C0
* stays. The current is set so that the gate swings 400 mV peak, the top of the
* specification's amplitude window and so the largest swing that the amplitude rows
* allow. The regulator is the real one, so I0 is its own answer to that swing. At the
* regulated point the core's negative resistance equals R_m (80 ohm), small beside the
* load reactance (about 2.6 kohm), so a forced current sets XI and XO as the crystal would.

* SUPPLY AND CONTROLS (12 MHz range: RQ low)
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vrq rq 0 0
vrqb rqb 0 {vdd}

* BLOCKS
xreg xi en enb vbp ampok vdd 0 xosc_reg
xmirror vbp xo iclk rq rqb vdd 0 xosc_mirror
xcore xi xo rq rqb en enb vdd 0 xosc_core
xclkext xi iclk en enb clk_raw vdd 0 xosc_clkext
xw_vbp vbp 0 cparasitic c=30f
xw_iclk iclk 0 cparasitic c=15f
xw_xi xi 0 cparasitic c=40f
xw_xo xo 0 cparasitic c=40f
cclk clk_raw 0 10f

* PACKAGE, C0 AND MOTIONAL CURRENT
* imag holds the current's peak in volts per ampere; it rises over the first microsecond.
xpackage xi xo pa pb package
c0 pa pb 2p
vimag imag 0 dc 200u
bim pb pa i = v(imag)*min(time/1u, 1)*sin(2*3.141592653589793*12e6*time)

.nodeset v(vbp)={vdd-0.5} v(xreg.vbi)={vdd-0.5} v(xreg.vbr)={vdd-0.55} v(xreg.n7)=0.6 v(xreg.vg)=0.35
+ v(xreg.g6)=0.35 v(xreg.g8)=0.35 v(xreg.n7r)=0.35 v(xreg.s0)=0.2 v(xreg.vnb)=0.3 v(xreg.d6)=0.4
+ v(xreg.su)={vdd} v(xreg.sur)={vdd} v(xi)=0.3 v(xo)=0.7
.options reltol=1e-4

.control
save v(xi) v(xo) @n.xcore.xm1.nsg13_lv_nmos[vds] @n.xcore.xm1.nsg13_lv_nmos[vdss]
+ @n.xmirror.xm2a.nsg13_lv_pmos[vds] @n.xmirror.xm2a.nsg13_lv_pmos[vdss]
+ @n.xmirror.xm2b.nsg13_lv_pmos[vds] @n.xmirror.xm2b.nsg13_lv_pmos[vdss]
+ @n.xmirror.xm2a.nsg13_lv_pmos[ids] @n.xmirror.xm2b.nsg13_lv_pmos[ids]
let target = 0.4
let tend = 16e-6
let tlast = tend-2/12e6
let pass = 0
* Two runs: the first finds how the gate swing follows the current, the second sits at 400 mV.
while pass < 2
  tran 0.8333n 16u 0 0.8333n
  meas tran vhi max v(xi) from=$&tlast to=$&tend
  meas tran vlo min v(xi) from=$&tlast to=$&tend
  let v1 = (vhi-vlo)/2
  let v1_mv = v1*1000
  echo "pass $&pass: v1_mv $&v1_mv"
  if pass < 1
    let im = 200e-6*target/v1
    alter vimag dc = $&im
  end
  let pass = pass+1
end
let tcyc = tend-1/12e6
let m1 = @n.xcore.xm1.nsg13_lv_nmos[vds]-@n.xcore.xm1.nsg13_lv_nmos[vdss]
let m2a = abs(@n.xmirror.xm2a.nsg13_lv_pmos[vds])-abs(@n.xmirror.xm2a.nsg13_lv_pmos[vdss])
let m2b = abs(@n.xmirror.xm2b.nsg13_lv_pmos[vds])-abs(@n.xmirror.xm2b.nsg13_lv_pmos[vdss])
let i0 = @n.xmirror.xm2a.nsg13_lv_pmos[ids]+@n.xmirror.xm2b.nsg13_lv_pmos[ids]
meas tran m1min min m1 from=$&tcyc to=$&tend
meas tran m2amin min m2a from=$&tcyc to=$&tend
meas tran m2bmin min m2b from=$&tcyc to=$&tend
meas tran i0avg avg i0 from=$&tcyc to=$&tend
meas tran xohi max v(xo) from=$&tcyc to=$&tend
meas tran xolo min v(xo) from=$&tcyc to=$&tend
let v2_mv = (xohi-xolo)/2*1000
let i0_ua = abs(i0avg)*1e6
let m1_margin_mv = m1min*1000
* M2B is off in this range (its gate at VDD), so only M2A carries I0.
let m2_margin_mv = m2amin*1000
echo "v2_mv = $&v2_mv"
echo "i0_ua = $&i0_ua"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
.endc
.end

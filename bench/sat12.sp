sat12: core, mirror and regulator at the regulated amplitude, saturation margins of M1 and M2, 12 MHz range

.include bench/crystal.spice

* The crystal's motional branch is a 12 MHz sine current between the package pins; C0
* stays. The deck searches for the current at which the circuit gives back exactly the
* power that R_m (80 ohm) would take, Re(V/I) = -R_m: that is the regulated amplitude of
* the oscillator (Fig. 5.14), found with the real regulator setting I0 from the gate
* swing. The margins are read over the last cycle of that run.

* SUPPLY AND CONTROLS (12 MHz range: RQ low)
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
vrq rq 0 0
vrqb rqb 0 {vdd}

* BLOCKS
* I0 is read through vi0, between the mirror's output and the core's drain.
xreg xi en enb vbp ampok sur vdd 0 xosc_reg
xmirror vbp xo_mirror iclk rq rqb vdd 0 xosc_mirror
vi0 xo_mirror xo 0
xcore xi xo rq rqb en enb vdd 0 xosc_core
xclkext xi iclk en enb clk_raw vdd 0 xosc_clkext
xw_vbp vbp 0 cparasitic c=30f
xw_iclk iclk 0 cparasitic c=15f
xw_xi xi 0 cparasitic c=40f
xw_xo xo 0 cparasitic c=40f
cclk clk_raw 0 10f

* PACKAGE, C0 AND MOTIONAL CURRENT
* imag holds the current's peak in volts per ampere; it rises over the first microsecond.
xpackage xi xo pa pb vdd package
c0 pa pb 2p
vimag imag 0 dc 230e-6
bim pb pa i = v(imag)*min(time/1u, 1)*sin(2*3.141592653589793*12e6*time)

* M1 AND M2 COPIES
* The extracted core and mirror are flat and renumbered, so the saturation margins are read
* from copies of M1 and M2 of their own size, whose terminals follow the nets of the real ones.
* M1's gate is XG, behind CC.
eg1 g1_copy 0 xcore.xg 0 1
ed1 d1_copy 0 xo 0 1
xcopy_m1 d1_copy g1_copy 0 0 sg13_lv_nmos w=72u l=0.3u ng=24 m=1 as=14.58p ad=13.68p ps=87.72u pd=81.12u
es2 s2_copy 0 vdd 0 1
ed2 d2_copy 0 xo_mirror 0 1
eg2a g2a_copy 0 vbp 0 1
xcopy_m2a d2_copy g2a_copy s2_copy s2_copy sg13_lv_pmos w=104u l=2u ng=52 m=1 as=20.36p ad=19.76p ps=128.4u pd=123.8u

.nodeset v(vbp)={vdd-0.5} v(xreg.vbi)={vdd-0.5} v(xreg.vbr)={vdd-0.55} v(xreg.n7)=0.6 v(xreg.vg)=0.35
+ v(xreg.g6)=0.35 v(xreg.g8)=0.35 v(xreg.n7r)=0.35 v(xreg.s0)=0.2 v(xreg.vnb)=0.3 v(xreg.d6)=0.4
+ v(xreg.su)={vdd} v(sur)={vdd} v(xcore.xg)=0.3 v(xi)=0.7 v(xo)=0.7
.options reltol=1e-3

.control
save v(xi) v(xo) v(pa) v(pb) i(vi0) v(xcore.xg) v(xcore.gb) v(xcore.n1) v(xcore.n2)
+ v(vbp) v(xo_mirror) v(rq) v(rqb) v(en) v(enb) v(vdd)
+ i(v.xpackage.vesdi) i(v.xpackage.vesdo)
+ @n.xcopy_m1.nsg13_lv_nmos[vds] @n.xcopy_m1.nsg13_lv_nmos[vdss]
+ @n.xcopy_m2a.nsg13_lv_pmos[vds] @n.xcopy_m2a.nsg13_lv_pmos[vdss]
let rm = 80
let f0 = 12e6
let tend = 12e-6
* The last three cycles carry the power balance and the amplitude.
let tlast = tend-3/f0
let x = ln(230e-6)
let xold = 0
let eold = 0
let k = 0
* Secant search on ln(current) for Re(V/I) + R_m = 0, to within a tenth of R_m.
while k < 6
  let im = exp(x)
  alter vimag dc = $&im
  tran 0.8333n 12e-6 0 0.8333n
  let pw = (v(pa)-v(pb))*sin(2*3.141592653589793*f0*time)
  * Clear the last run's readings, so a missed measure stops the run.
  unlet pavg vhi vlo
  meas tran pavg avg pw from=$&tlast to=$&tend
  meas tran vhi max v(xi) from=$&tlast to=$&tend
  meas tran vlo min v(xi) from=$&tlast to=$&tend
  let rz = 2*pavg/im
  let e = rz+rm
  let v1_mv = (vhi-vlo)/2*1000
  let im_ua = im*1e6
  echo "search $&k: im_ua $&im_ua v1_mv $&v1_mv re_z_ohm $&rz"
  if abs(e) < 0.1*rm
    break
  end
  if k < 1
    let step = 0.3
    if e > 0
      let step = -0.3
    end
  else
    let step = -e*(x-xold)/(e-eold)
    if step > 0.5
      let step = 0.5
    end
    if step < -0.5
      let step = -0.5
    end
  end
  let xold = x
  let eold = e
  let x = x+step
  let k = k+1
end
let search_err = abs(e)/rm

let tcyc = tend-1/f0
let m1 = @n.xcopy_m1.nsg13_lv_nmos[vds]-@n.xcopy_m1.nsg13_lv_nmos[vdss]
let m2a = abs(@n.xcopy_m2a.nsg13_lv_pmos[vds])-abs(@n.xcopy_m2a.nsg13_lv_pmos[vdss])
meas tran m1min min m1 from=$&tcyc to=$&tend
meas tran m2amin min m2a from=$&tcyc to=$&tend
meas tran i0avg avg i(vi0) from=$&tcyc to=$&tend
meas tran xohi max v(xo) from=$&tcyc to=$&tend
meas tran xolo min v(xo) from=$&tcyc to=$&tend
meas tran xoavg avg v(xo) from=$&tcyc to=$&tend
meas tran xgavg avg v(xcore.xg) from=$&tcyc to=$&tend
meas tran xghi max v(xcore.xg) from=$&tcyc to=$&tend
meas tran xglo min v(xcore.xg) from=$&tcyc to=$&tend
let v2_mv = (xohi-xolo)/2*1000
let vd0_mv = xoavg*1000
let vg0_mv = xgavg*1000
let v1_gate_mv = (xghi-xglo)/2*1000
let i0_ua = i0avg*1e6
let m1_margin_mv = m1min*1000
* M2B is off in this range (its gate at VDD), so only M2A carries I0.
let m2_margin_mv = m2amin*1000
echo "v1_mv = $&v1_mv"
echo "v2_mv = $&v2_mv"
echo "v1_gate_mv = $&v1_gate_mv"
echo "vg0_mv = $&vg0_mv"
echo "vd0_mv = $&vd0_mv"
echo "i0_ua = $&i0_ua"
echo "search_err = $&search_err"
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"

* PINS
* The pad diodes' DC current over the last three cycles, against the gate's bias I0/200.
meas tran esdi avg i(v.xpackage.vesdi) from=$&tlast to=$&tend
meas tran esdo avg i(v.xpackage.vesdo) from=$&tlast to=$&tend
meas tran xihi max v(xi) from=$&tcyc to=$&tend
meas tran vddv avg v(vdd) from=$&tcyc to=$&tend
let pad_na = abs(esdi)*1e9
if abs(esdo) > abs(esdi)
  let pad_na = abs(esdo)*1e9
end
let pad_share_pct = 100*pad_na*1e-9/(i0avg/200)
let pin_low_mv = vlo*1000
if xolo < vlo
  let pin_low_mv = xolo*1000
end
let pin_high_margin_mv = (vddv-xihi)*1000
if xohi > xihi
  let pin_high_margin_mv = (vddv-xohi)*1000
end

* TERMINAL VOLTAGES
* Gate to source, gate to drain and drain to source of every device on XI, XG, XO and the
* bank plates, and of M2, largest over the last cycle. (a+b+abs(a-b))/2 is the larger of
* a and b at each time point.
let tgs = abs(v(xcore.xg))
let tgs = (tgs+abs(v(xo))+abs(tgs-abs(v(xo))))/2
let tgs = (tgs+abs(v(xcore.gb)-v(xo))+abs(tgs-abs(v(xcore.gb)-v(xo))))/2
let tgs = (tgs+abs(v(rq))+abs(tgs-abs(v(rq))))/2
let tgs = (tgs+abs(v(rq)-v(xo))+abs(tgs-abs(v(rq)-v(xo))))/2
let tgs = (tgs+abs(v(enb)-v(xo))+abs(tgs-abs(v(enb)-v(xo))))/2
let tgs = (tgs+abs(v(en)-v(xi))+abs(tgs-abs(v(en)-v(xi))))/2
let tgs = (tgs+abs(v(enb))+abs(tgs-abs(v(enb))))/2
let tgs = (tgs+abs(v(rqb))+abs(tgs-abs(v(rqb))))/2
let tgs = (tgs+abs(v(rqb)-v(xi))+abs(tgs-abs(v(rqb)-v(xi))))/2
let tgs = (tgs+abs(v(rqb)-v(xo))+abs(tgs-abs(v(rqb)-v(xo))))/2
let tgs = (tgs+abs(v(vbp)-v(vdd))+abs(tgs-abs(v(vbp)-v(vdd))))/2
let tgd = abs(v(xcore.xg)-v(xo))
let tgd = (tgd+abs(v(xcore.xg))+abs(tgd-abs(v(xcore.xg))))/2
let tgd = (tgd+abs(v(xcore.gb)-v(xcore.xg))+abs(tgd-abs(v(xcore.gb)-v(xcore.xg))))/2
let tgd = (tgd+abs(v(rq)-v(xcore.gb))+abs(tgd-abs(v(rq)-v(xcore.gb))))/2
let tgd = (tgd+abs(v(enb)-v(xi))+abs(tgd-abs(v(enb)-v(xi))))/2
let tgd = (tgd+abs(v(en)-v(xo))+abs(tgd-abs(v(en)-v(xo))))/2
let tgd = (tgd+abs(v(rqb)-v(xcore.n1))+abs(tgd-abs(v(rqb)-v(xcore.n1))))/2
let tgd = (tgd+abs(v(rqb)-v(xcore.n2))+abs(tgd-abs(v(rqb)-v(xcore.n2))))/2
let tgd = (tgd+abs(v(enb)-v(xo))+abs(tgd-abs(v(enb)-v(xo))))/2
let tgd = (tgd+abs(v(vbp)-v(xo_mirror))+abs(tgd-abs(v(vbp)-v(xo_mirror))))/2
let tds = abs(v(xo))
let tds = (tds+abs(v(xcore.xg)-v(xo))+abs(tds-abs(v(xcore.xg)-v(xo))))/2
let tds = (tds+abs(v(xcore.gb))+abs(tds-abs(v(xcore.gb))))/2
let tds = (tds+abs(v(xcore.gb)-v(xo))+abs(tds-abs(v(xcore.gb)-v(xo))))/2
let tds = (tds+abs(v(xcore.xg))+abs(tds-abs(v(xcore.xg))))/2
let tds = (tds+abs(v(xi)-v(xo))+abs(tds-abs(v(xi)-v(xo))))/2
let tds = (tds+abs(v(xi))+abs(tds-abs(v(xi))))/2
let tds = (tds+abs(v(xcore.n1))+abs(tds-abs(v(xcore.n1))))/2
let tds = (tds+abs(v(xcore.n1)-v(xi))+abs(tds-abs(v(xcore.n1)-v(xi))))/2
let tds = (tds+abs(v(xcore.n2))+abs(tds-abs(v(xcore.n2))))/2
let tds = (tds+abs(v(xcore.n2)-v(xo))+abs(tds-abs(v(xcore.n2)-v(xo))))/2
let tds = (tds+abs(v(vdd)-v(xo_mirror))+abs(tds-abs(v(vdd)-v(xo_mirror))))/2
meas tran tgsmax max tgs from=$&tcyc to=$&tend
meas tran tgdmax max tgd from=$&tcyc to=$&tend
meas tran tdsmax max tds from=$&tcyc to=$&tend
let vgs_max_mv = tgsmax*1000
let vgd_max_mv = tgdmax*1000
let vds_max_mv = tdsmax*1000
echo "pad_na = $&pad_na"
echo "pad_share_pct = $&pad_share_pct"
echo "pin_low_mv = $&pin_low_mv"
echo "pin_high_margin_mv = $&pin_high_margin_mv"
echo "vgs_max_mv = $&vgs_max_mv"
echo "vgd_max_mv = $&vgd_max_mv"
echo "vds_max_mv = $&vds_max_mv"
.endc
.end

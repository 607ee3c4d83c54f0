* xosc_reg sine bench: regulation curve, M6 drain margin, AMPOK threshold, sleep current

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven enp 0 pwl(0 {vdd} 125u {vdd} 125.002u 0)
venb enbp 0 pwl(0 0 125u 0 125.002u {vdd})
ren enp en 1k
renb enbp enb 1k

* XI DRIVE
* Source amplitude in volts: nine steps from 0 to 0.405 V, a pause at zero, then a ramp for AMPOK.
vamp amp 0 pwl(0 0 6u 0 6.01u 0.05 12u 0.05 12.01u 0.1 18u 0.1 18.01u 0.15 24u 0.15 24.01u 0.2
+ 30u 0.2 30.01u 0.25 36u 0.25 36.01u 0.3 42u 0.3 42.01u 0.35 48u 0.35 48.01u 0.405 54u 0.405
+ 54.01u 0 70u 0 70.01u 0.1 120u 0.37 120.01u 0)
bsig sig 0 v = 0.35 + v(amp)*sin(2*3.141592653589793*32e6*time)
vacx sig sigac dc 0 ac 1
rsig sigac xi 200
cxi xi 0 4p

* DEVICE UNDER TEST
x1 xi en enb vbp ampok sur vdd 0 xosc_reg
campok ampok 0 5f

* MIRROR LOAD
* 170 mirror units on VBP; one unit carries the branch current.
xbank bankd vbp vdd vdd sg13_lv_pmos w=340u l=2u ng=170 m=1 as=115.6p ad=115.6p ps=1020.7u pd=1020.7u
vbank bankd 0 0

* M6 COPY
* The extracted regulator is flat and renumbered, so the slope factor of M6 is read from a
* copy of its own size whose gate, drain and source follow the nets of M6.
eg6 g6_copy 0 x1.g6 0 1
ed6 d6_copy 0 x1.d6 0 1
es6 s6_copy 0 x1.s0 0 1
xcopy_m6 d6_copy g6_copy s6_copy 0 sg13_lv_nmos w=24u l=1.5u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* TEMPERATURE PROBE
btemp tc 0 v = temper
rtemp tc 0 1meg

.nodeset v(vbp)={vdd-0.5} v(x1.vbi)={vdd-0.5} v(x1.vbr)={vdd-0.55} v(x1.n7)=0.6 v(x1.vg)=0.35
+ v(x1.g6)=0.35 v(x1.g8)=0.35 v(x1.n7r)=0.35 v(x1.s0)=0.2 v(x1.vnb)=0.3 v(x1.d6)=0.4
+ v(x1.su)={vdd} v(sur)={vdd}
.options reltol=1e-4 method=gear

.control
save i(vbank) i(vdd) v(xi) v(amp) v(ampok) v(x1.d6) v(x1.s0) v(tc) v(vdd) v(x1.g6)
+ @n.xcopy_m6.nsg13_lv_nmos[gm] @n.xcopy_m6.nsg13_lv_nmos[ids]

* OPERATING POINT AT ZERO AMPLITUDE
op
let ut = 1.380649e-23*(v(tc)+273.15)/1.602176634e-19
let i6start = i(vbank)/170
let n6 = @n.xcopy_m6.nsg13_lv_nmos[ids]/(ut*@n.xcopy_m6.nsg13_lv_nmos[gm])
let vdd0 = v(vdd)
set keep_ut = "$&ut"
set keep_i6 = "$&i6start"
set keep_n6 = "$&n6"
set keep_vdd = "$&vdd0"
echo "n6 = $&n6"

* ATTENUATOR AS DRAWN
* Small-signal ratio G6 over XI at 32 MHz about the zero-amplitude point.
ac lin 1 32e6 32e6
let att = vm(x1.g6)/vm(xi)
set keep_att = "$&att"
echo "att = $&att"

* Ground the copy of M6 for the transient, where it only costs time steps.
alter eg6 gain=0
alter ed6 gain=0
alter es6 gain=0
* A 39th of the 32 MHz period, with gear. Against a step of 0.4 ns at all five corners,
* vds6_ut, i6start_ua and ampok_mv moved by under 0.1 percent, i_sleep_na by 0.6 and
* reg_err_pct by at most 0.4 points, at half the CPU (doc/failures.md).
tran 0.8n 135u 0 0.8n
let iu = i(vbank)/170
let vds6 = v(x1.d6)-v(x1.s0)
let ut = $keep_ut
let i6start = $keep_i6
let n6 = $keep_n6
let att = $keep_att

* REGULATION CURVE
let nstep = 9
let k = 0
let worst = 0
let vdsmin = 10
while k < nstep
  let t2 = 6e-6*(k+1)
  let t1 = t2-0.5e-6
  * Clear the last step's readings, so a missed measure stops the run.
  unlet ik vhi vlo dmin
  meas tran ik avg iu from=$&t1 to=$&t2
  meas tran vhi max v(xi) from=$&t1 to=$&t2
  meas tran vlo min v(xi) from=$&t1 to=$&t2
  meas tran dmin min vds6 from=$&t1 to=$&t2
  let v1 = (vhi-vlo)/2
  let x = att*v1/(n6*ut)
  let ib = 1
  let term = 1
  let j = 1
  while j < 40
    let term = term*(x/2)*(x/2)/(j*j)
    let ib = ib+term
    let j = j+1
  end
  let pred = 1-ln(ib)/ln(16)
  let meas_r = ik/i6start
  if pred > 0.2
    let err = abs(meas_r-pred)/pred*100
    if err > worst
      let worst = err
    end
  end
  if v1 < 0.405
    if dmin < vdsmin
      let vdsmin = dmin
    end
  end
  let v1_mv = v1*1000
  echo "step $&k: v1_mv $&v1_mv ratio $&meas_r pred $&pred vds6min $&dmin"
  let k = k+1
end

* AMPOK THRESHOLD
let vhalf = $keep_vdd/2
meas tran okzero max v(ampok) from=68u to=70u
meas tran tok when v(ampok)=$&vhalf rise=1 from=70u to=120u
let ampok_src = 0.1+(0.37-0.1)*(tok-70e-6)/50e-6
echo "ampok_at_zero = $&okzero"
meas tran shi max v(xi) from=41.5u to=42u
meas tran slo min v(xi) from=41.5u to=42u
let ratio = (shi-slo)/2/0.3
meas tran ghi max v(x1.g6) from=41.5u to=42u
meas tran glo min v(x1.g6) from=41.5u to=42u
let att_meas = (ghi-glo)/(shi-slo)
echo "att_meas = $&att_meas"
let ampok_mv = ampok_src*ratio*1000

* SLEEP CURRENT
meas tran isl avg i(vdd) from=132u to=135u
let i_sleep_na = -isl*1e9

let vds6_ut = vdsmin/ut
let reg_err_pct = worst
echo "vds6_ut = $&vds6_ut"
echo "reg_err_pct = $&reg_err_pct"
let i6start_ua = i6start*1e6
echo "i6start_ua = $&i6start_ua"
echo "ampok_mv = $&ampok_mv"
echo "i_sleep_na = $&i_sleep_na"
.endc
.end

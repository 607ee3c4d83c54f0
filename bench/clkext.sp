clkext: clock extractor duty, trip point, input conductance and sleep current

* SUPPLIES
vdd vdd 0 {vdd}
vdd12r vdd12r 0 {vdd}
vdd32r vdd32r 0 {vdd}
vddslp vddslp 0 {vdd}

* ENABLES FROM KIT INVERTERS
* The running cases share one enable pair. The sleep case falls asleep at 0.6 us.
von eon 0 {vdd}
xion enbon eon vdd 0 sg13g2_inv_1
xion2 enon enbon vdd 0 sg13g2_inv_1
vslp eslp 0 pwl(0 {vdd} 0.6u {vdd} 0.65u 0)
xislp enbslp eslp vdd 0 sg13g2_inv_1
xislp2 enslp enbslp vdd 0 sg13g2_inv_1

* CRYSTAL-PIN DRIVE
* 200 mV of sine at the DC level of XI, each case through its own 200 ohm.
* The sleep case loses its sine at 0.625 us, a zero crossing, so that the
* sleep current is read without the charge that the sine pumps through CC.
vs12 s12 0 dc 0.35 ac 1 sin(0.35 0.2 12e6 0 0 0)
vs32 s32 0 dc 0.35 ac 1 sin(0.35 0.2 32e6 0 0 0)
bsslp sslp 0 v=0.35+0.2*sin(2*pi*32e6*time)*u(0.625e-6-time)
r12r s12 xi12r 200
r12s s12 xi12s 200
r32r s32 xi32r 200
r32s s32 xi32s 200
rslp sslp xislp 200

* ICLK MIRRORS
* Mirror units as in the bank (W 2u, L 2u): 8 units at 12 MHz and 16 at 32 MHz,
* 0.375 uA a unit when regulated and 1.25 uA at start-up.
iu12r u12r 0 0.375u
xmu12r u12r u12r vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo12r m12r u12r vdd vdd sg13_lv_pmos w=16u l=2u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u
vm12r m12r iclk12r 0
iu12s u12s 0 1.25u
xmu12s u12s u12s vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo12s iclk12s u12s vdd vdd sg13_lv_pmos w=16u l=2u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u
iu32r u32r 0 0.375u
xmu32r u32r u32r vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo32r m32r u32r vdd vdd sg13_lv_pmos w=32u l=2u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u
vm32r m32r iclk32r 0
iu32s u32s 0 1.25u
xmu32s u32s u32s vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmo32s iclk32s u32s vdd vdd sg13_lv_pmos w=32u l=2u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u
* In sleep the mirror's gate is pulled to VDD, as the regulator does.
iuslp uslp 0 pwl(0 0.375u 0.6u 0.375u 0.65u 0)
xmuslp uslp uslp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmoslp mslp uslp vdd vdd sg13_lv_pmos w=32u l=2u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u
xmfslp uslp enslp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
vmslp mslp iclkslp 0

* EXTRACTORS
x12r xi12r iclk12r enon enbon clk12r vdd12r 0 xosc_clkext
x12s xi12s iclk12s enon enbon clk12s vdd 0 xosc_clkext
x32r xi32r iclk32r enon enbon clk32r vdd32r 0 xosc_clkext
x32s xi32s iclk32s enon enbon clk32s vdd 0 xosc_clkext
xslp xislp iclkslp enslp enbslp clkslp vddslp 0 xosc_clkext

* LOADS
* Clock gate open, one buffer behind it, and about 10 fF of the logic's flops.
cf12r clk12r 0 10f
xg12r g12r clk12r vdd vdd 0 sg13g2_lgcp_1
xb12r o12r g12r vdd 0 sg13g2_buf_2
cf12s clk12s 0 10f
xg12s g12s clk12s vdd vdd 0 sg13g2_lgcp_1
xb12s o12s g12s vdd 0 sg13g2_buf_2
cf32r clk32r 0 10f
xg32r g32r clk32r vdd vdd 0 sg13g2_lgcp_1
xb32r o32r g32r vdd 0 sg13g2_buf_2
cf32s clk32s 0 10f
xg32s g32s clk32s vdd vdd 0 sg13g2_lgcp_1
xb32s o32s g32s vdd 0 sg13g2_buf_2
cfslp clkslp 0 10f
xgslp gslp clkslp vdd vdd 0 sg13g2_lgcp_1
xbslp oslp gslp vdd 0 sg13g2_buf_2

.options reltol=1e-4 method=gear

.control
save v(g12r) v(g12s) v(g32r) v(g32s) v(clkslp) v(clk12r) v(clk32r) v(vdd)
save i(vdd12r) i(vdd32r) i(vddslp) i(vm12r) i(vm32r) i(vmslp)
save v(xi12r) v(xi12s) v(xi32r) v(xi32s) v(s12) v(s32)
save v(x12r.vr) v(x12s.vr) v(x32r.vr) v(x32s.vr)
save v(iclk12r) v(iclk12s) v(iclk32r) v(iclk32s)

* TRIP POINT AND ICLK HEADROOM
op
let half = v(vdd)/2
let trip12r = (v(x12r.vr) - half)*1000
let trip12s = (v(x12s.vr) - half)*1000
let trip32r = (v(x32r.vr) - half)*1000
let trip32s = (v(x32s.vr) - half)*1000
let trip_mv = trip12r
if abs(trip12s) gt abs(trip_mv)
  let trip_mv = trip12s
end
if abs(trip32r) gt abs(trip_mv)
  let trip_mv = trip32r
end
if abs(trip32s) gt abs(trip_mv)
  let trip_mv = trip32s
end
let headroom = v(vdd) - v(iclk12r)
if v(vdd) - v(iclk12s) lt headroom
  let headroom = v(vdd) - v(iclk12s)
end
if v(vdd) - v(iclk32r) lt headroom
  let headroom = v(vdd) - v(iclk32r)
end
if v(vdd) - v(iclk32s) lt headroom
  let headroom = v(vdd) - v(iclk32s)
end
let iclk_headroom_mv = headroom*1000
print trip12r trip12s trip32r trip32s
print trip_mv iclk_headroom_mv

* INPUT CONDUCTANCE
* Admittance into XI from the current in its 200 ohm, each range at its own frequency.
ac lin 1 12e6 12e6
let y12r = (v(s12) - v(xi12r))/200/v(xi12r)
let y12s = (v(s12) - v(xi12s))/200/v(xi12s)
let g12r_us = real(y12r)*1e6
let g12s_us = real(y12s)*1e6
let g12_us = g12r_us
if g12s_us gt g12_us
  let g12_us = g12s_us
end
let c12_ff = imag(y12r)/(2*pi*12e6)*1e15
print g12r_us g12s_us c12_ff
ac lin 1 32e6 32e6
let y32r = (v(s32) - v(xi32r))/200/v(xi32r)
let y32s = (v(s32) - v(xi32s))/200/v(xi32s)
let g32r_us = real(y32r)*1e6
let g32s_us = real(y32s)*1e6
let c32_ff = imag(y32r)/(2*pi*32e6)*1e15
let g_in_us = ac1.g12_us
if g32r_us gt g_in_us
  let g_in_us = g32r_us
end
if g32s_us gt g_in_us
  let g_in_us = g32s_us
end
print g32r_us g32s_us c32_ff
print g_in_us

* DUTY AND SLEEP
* Duty is the time above VDD/2 at the clock gate's output, averaged over 10 periods
* that start at 0.5 us, long after RB and CC have settled (70 ns).
tran 0.25n 1.5u 0 0.25n
let vh = v(vdd)[0]/2
meas tran a12r when v(g12r)=vh rise=1 from=0.5u
meas tran b12r when v(g12r)=vh rise=11 from=0.5u
meas tran c12r when v(g12r)=vh fall=10 from=a12r
meas tran a12s when v(g12s)=vh rise=1 from=0.5u
meas tran b12s when v(g12s)=vh rise=11 from=0.5u
meas tran c12s when v(g12s)=vh fall=10 from=a12s
meas tran a32r when v(g32r)=vh rise=1 from=0.5u
meas tran b32r when v(g32r)=vh rise=11 from=0.5u
meas tran c32r when v(g32r)=vh fall=10 from=a32r
meas tran a32s when v(g32s)=vh rise=1 from=0.5u
meas tran b32s when v(g32s)=vh rise=11 from=0.5u
meas tran c32s when v(g32s)=vh fall=10 from=a32s
let t12r = (b12r - a12r)/10
let t12s = (b12s - a12s)/10
let t32r = (b32r - a32r)/10
let t32s = (b32s - a32s)/10
let duty12_pct = 100*(c12r - a12r - 9*t12r)/t12r
let duty12s_pct = 100*(c12s - a12s - 9*t12s)/t12s
let duty32_pct = 100*(c32r - a32r - 9*t32r)/t32r
let duty32s_pct = 100*(c32s - a32s - 9*t32s)/t32s
let freq12_mhz = 1/t12r/1e6
let freq32_mhz = 1/t32r/1e6
let duty_pct = duty12_pct
if abs(duty12s_pct - 50) gt abs(duty_pct - 50)
  let duty_pct = duty12s_pct
end
if abs(duty32_pct - 50) gt abs(duty_pct - 50)
  let duty_pct = duty32_pct
end
if abs(duty32s_pct - 50) gt abs(duty_pct - 50)
  let duty_pct = duty32s_pct
end
print duty12_pct duty12s_pct duty32_pct duty32s_pct freq12_mhz freq32_mhz
print duty_pct

* Clock levels a quarter period into each phase.
let q12 = a12r + t12r/4
let r12 = a12r + 3*t12r/4
let q32 = a32r + t32r/4
let r32 = a32r + 3*t32r/4
meas tran hi12 find v(g12r) at=q12
meas tran lo12 find v(g12r) at=r12
meas tran hi32 find v(g32r) at=q32
meas tran lo32 find v(g32r) at=r32
let swing = hi12 - lo12
if hi32 - lo32 lt swing
  let swing = hi32 - lo32
end
let swing_pct = 100*swing/(2*vh)
print swing_pct

meas tran i12r avg i(vdd12r) from=a12r to=b12r
meas tran k12r avg i(vm12r) from=a12r to=b12r
meas tran i32r avg i(vdd32r) from=a32r to=b32r
meas tran k32r avg i(vm32r) from=a32r to=b32r
let idd12_ua = (k12r - i12r)*1e6
let idd32_ua = (k32r - i32r)*1e6
print idd12_ua idd32_ua

meas tran islp avg i(vddslp) from=1.1u to=1.5u
meas tran kslp avg i(vmslp) from=1.1u to=1.5u
meas tran clkslp_max max v(clkslp) from=0.7u to=1.5u
let sleep_na = (kslp - islp)*1e9
let sleep_clk_mv = clkslp_max*1000
print sleep_na sleep_clk_mv
.endc

.end

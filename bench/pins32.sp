pins32: natural modes at the crystal pins above f0, at the regulator's zero-amplitude point

.include bench/crystal.spice
* Blocks that a configuration of one drawn block does not list.
.include build/netlist/xosc_reg.spice
.include build/netlist/xosc_mirror.spice
.include build/netlist/xosc_clkext.spice

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_in 0 {vdd}
vrange range_in 0 {vdd}
xbuf_en en en_in vdd 0 sg13g2_buf_1
xinv_en enb en vdd 0 sg13g2_inv_1
xbuf_range rq range_in vdd 0 sg13g2_buf_1
xinv_range rqb rq vdd 0 sg13g2_inv_1

* BLOCKS
* I0 is read through vi0, between the mirror's output and the core's drain.
xreg xi en enb vbp ampok sur vdd 0 xosc_reg
xmirror vbp xo_mirror iclk rq rqb vdd 0 xosc_mirror
vi0 xo_mirror xo 0
xcore xi xo rq rqb en enb vdd 0 xosc_core
xclkext xi iclk en enb clk_raw vdd 0 xosc_clkext
xgate clk clk_raw 0 vdd 0 sg13g2_lgcp_1
xw_vbp vbp 0 cparasitic c=30f
xw_iclk iclk 0 cparasitic c=15f
xw_xi xi 0 cparasitic c=40f
xw_xo xo 0 cparasitic c=40f

* CRYSTAL PINS
* The 32 MHz crystal, drawn flat so that the sweep can alter C0.
xpackage xi xo pa pb vdd package
lm pa m1 '1/((2*3.141592653589793*32e6)**2*5f)'
cm m1 m2 5f
rm m2 pb 40
c0 pa pb 2p

* PROBES
* AC: one source at a time, across the pins or from pa to ground.
* Transient: 10 fC into pa at 1 ns, which rings every mode that pa or pb can see.
iac pb pa dc 0 ac 1
iaa 0 pa dc 0 ac 0 pwl(0 0 1n 0 1.025n 0.4m 1.05n 0)

* HIGH-PASS
* Three ideal buffered CR sections at 300 MHz remove the f0 ringing and the slow
* bias shift from the pin voltages without loading them.
.param rhp='1/(2*3.141592653589793*300e6*1p)'
ehpa1 hpa0 0 pa 0 1
chpa1 hpa0 hpa1 1p
rhpa1 hpa1 0 {rhp}
ehpa2 hpa2 0 hpa1 0 1
chpa2 hpa2 hpa3 1p
rhpa2 hpa3 0 {rhp}
ehpa3 hpa4 0 hpa3 0 1
chpa3 hpa4 hpa 1p
rhpa3 hpa 0 {rhp}
ehpb1 hpb0 0 pb 0 1
chpb1 hpb0 hpb1 1p
rhpb1 hpb1 0 {rhp}
ehpb2 hpb2 0 hpb1 0 1
chpb2 hpb2 hpb3 1p
rhpb2 hpb3 0 {rhp}
ehpb3 hpb4 0 hpb3 0 1
chpb3 hpb4 hpb 1p
rhpb3 hpb 0 {rhp}

* R6 COPY
* The extracted regulator is flat and renumbered, so R6 is measured on a copy of its series
* units at the same corner and temperature.
.param r6_w=0.5e-6 r6_l=15.345e-6 r6_b=0
xcopy_r6_1 r6_top r6_1 0 rppd w={r6_w} l={r6_l} b={r6_b} m=1
xcopy_r6_2 r6_1 r6_2 0 rppd w={r6_w} l={r6_l} b={r6_b} m=1
xcopy_r6_3 r6_2 r6_3 0 rppd w={r6_w} l={r6_l} b={r6_b} m=1
xcopy_r6_4 r6_3 0 0 rppd w={r6_w} l={r6_l} b={r6_b} m=1
vr6 r6_top 0 dc 0.1

* The zero-current state of the regulator is a DC solution too.
.nodeset v(vbp)={vdd-0.5} v(xreg.vbi)={vdd-0.5} v(xreg.vbr)={vdd-0.55} v(xreg.n7)=0.6 v(xreg.vg)=0.35
+ v(xreg.g6)=0.35 v(xreg.g8)=0.35 v(xreg.n7r)=0.35 v(xreg.s0)=0.2 v(xreg.vnb)=0.3 v(xreg.d6)=0.4
+ v(xreg.su)={vdd} v(sur)={vdd} v(xcore.xg)=0.3 v(xi)=0.7 v(xo)=0.7
btemp tc 0 v=temper
.options rshunt=1e12

.control
set num_threads=1

* OPERATING POINT
optran 1 1 1 100n 200u 0
op
set home = $curplot
let ut = 1.380649e-23*(v(tc)+273.15)/1.602176634e-19
let r6 = -0.1/i(vr6)
let i0_start_ratio = i(vi0)/(100*ut*ln(16)/(2*r6))
echo "i0_start_ratio = $&i0_start_ratio"

* KICK
* The decay rate is read from the RMS of the ringing in two late windows, after the
* faster modes have gone, and given as the amplitude ratio over 100 ns. Integration stays
* trapezoidal because Gear damps ringing at 20 points a period by more than the growth
* being looked for.
alter @iac[acmag] = 0
tran 20p 120n 0 20p
meas tran a_mid rms v(hpa) from=60n to=80n
meas tran a_late rms v(hpa) from=100n to=120n
meas tran b_mid rms v(hpb) from=60n to=80n
meas tran b_late rms v(hpb) from=100n to=120n
meas tran a_peak max v(hpa) from=1n to=10n
let kick_sigma_per_us = ln(max(a_late/a_mid, b_late/b_mid))/0.04
let kick_growth = exp(0.1*kick_sigma_per_us)
let kick_peak_mv = 1e3*a_peak
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_growth = $&kick_growth"
echo "kick_sigma_per_us = $&kick_sigma_per_us"
setplot $home

* POLES OF THE PIN IMPEDANCES
* Every local maximum of |Z| on the coarse grid is a candidate pole. Near it Z is close to
* A + K/(s - p), so three points of a fine sweep around the maximum give the pole p, even
* with a zero beside it, and the same fit gives Re(Z) at the pole. A pole counts only if it
* lies within its own bandwidth of the grid points either side of the maximum. A weak
* feature can send the fit elsewhere, and it is then listed as not resolved. Z is taken
* across the pins (probe 0) and from pa to ground (probe 1), which sees the common-mode
* bond-wire resonance that the first nearly hides. The first C0 is the specification's
* crystal, the rest are the datasheet's sweep, across the pins only.
set ppd = 250
let fstart = 2*32e6
let sweep = 0
foreach farads 2p 0.5p 1p 3p 4p 5p 7p
  alter c0 = $farads
  let sigma_worst = -1e30
  let f_worst = 0
  let pole_count = 0
  let rez_pole_min = 1e30
  let rez_min = 1e30
  let f_rez_min = 0
  let nprobe = 1
  if sweep = 0
    let nprobe = 2
  end
  let probe = 0
  while probe < nprobe
    alter @iac[acmag] = 0
    alter @iaa[acmag] = 0
    if probe = 0
      alter @iac[acmag] = 1
    end
    if probe = 1
      alter @iaa[acmag] = 1
    end
    ac dec $ppd $&fstart 10e9
    set coarse = $curplot
    let probe = {$home}.probe
    let z = v(pa) - v(pb)
    if probe = 1
      let z = v(pa)
    end
    let mag = abs(z)
    let rez = real(z)
    let fr = real(frequency)
    let n = length(mag)
    let rmin = vecmin(rez)
    let frmin = fr[0]
    let i = 0
    while i < n
      if rez[i] = rmin
        let frmin = fr[i]
      end
      let i = i + 1
    end
    let i = 1
    while i < n - 1
      if mag[i] > mag[i-1] & mag[i] >= mag[i+1]
        let fa = fr[i-1]
        let fb = fr[i+1]
        ac lin 41 $&fa $&fb
        set fit = $curplot
        let probe = {$coarse}.probe
        let zf = v(pa) - v(pb)
        if probe = 1
          let zf = v(pa)
        end
        let zmag = abs(zf)
        let m = 2
        let k = 2
        while k < 39
          if zmag[k] > zmag[m]
            let m = k
          end
          let k = k + 1
        end
        let s3 = j(2*pi*vector(3))
        let z3 = vector(3)*j(0)
        let s3[0] = j(2*pi*real(frequency[m-2]))
        let s3[1] = j(2*pi*real(frequency[m]))
        let s3[2] = j(2*pi*real(frequency[m+2]))
        let z3[0] = zf[m-2]
        let z3[1] = zf[m]
        let z3[2] = zf[m+2]
        let r = z3*s3
        let det = s3[0]*(z3[1] - z3[2]) - z3[0]*(s3[1] - s3[2]) + s3[1]*z3[2] - s3[2]*z3[1]
        let p = (s3[0]*(r[1] - r[2]) - r[0]*(s3[1] - s3[2]) + s3[1]*r[2] - s3[2]*r[1])/det
        let a = (r[0]*(z3[1] - z3[2]) - z3[0]*(r[1] - r[2]) + r[1]*z3[2] - r[2]*z3[1])/det
        let c = (s3[0]*(z3[1]*r[2] - z3[2]*r[1]) - z3[0]*(s3[1]*r[2] - s3[2]*r[1]) + r[0]*(s3[1]*z3[2] - s3[2]*z3[1]))/det
        let rez_mid = real(a - (c + a*p)/real(p))
        setplot $coarse
        let fp = imag({$fit}.p)/(2*pi)
        let sg = real({$fit}.p)
        let rez_mid = {$fit}.rez_mid
        destroy $fit
        let inside = 0
        let band = abs(sg)/(2*pi)
        if fp > fr[i-1] - band & fp < fr[i+1] + band
          let inside = 1
        end
        let fp_ghz = fp/1e9
        let sg_us = sg/1e6
        let fpeak = fr[i]
        let rez_grid = rez[i]
        if inside = 0
          echo "c0 $farads probe $&probe peak near $&fpeak Hz not resolved"
        end
        if inside = 1
          echo "c0 $farads probe $&probe pole $&fp_ghz GHz sigma $&sg_us per us re_z $&rez_mid ohm, $&rez_grid on the grid"
        end
        setplot $home
        let inside = {$coarse}.inside
        let sg = {$coarse}.sg
        if inside = 1 & sg > sigma_worst
          let sigma_worst = sg
          let f_worst = {$coarse}.fp
        end
        if inside = 1
          let pole_count = pole_count + 1
          let rez_mid = {$coarse}.rez_mid
          let rez_pole_min = min(rez_pole_min, rez_mid)
          if rez_mid < rez_min
            let rez_min = rez_mid
            let f_rez_min = {$coarse}.fp
          end
        end
        setplot $coarse
      end
      let i = i + 1
    end
    setplot $home
    let rmin = {$coarse}.rmin
    if rmin < rez_min
      let rez_min = rmin
      let f_rez_min = {$coarse}.frmin
    end
    destroy $coarse
    let probe = probe + 1
  end
  let pole_sigma_per_us = sigma_worst/1e6
  if sweep = 0
    let pole_f_ghz = f_worst/1e9
    let rez_min_ghz = f_rez_min/1e9
    let pole_growth = exp(0.1*pole_sigma_per_us)
    echo "pole_count = $&pole_count"
    echo "pole_growth = $&pole_growth"
    echo "pole_sigma_per_us = $&pole_sigma_per_us"
    echo "pole_f_ghz = $&pole_f_ghz"
    echo "rez_pole_min_ohm = $&rez_pole_min"
    echo "rez_min_ohm = $&rez_min"
    echo "rez_min_ghz = $&rez_min_ghz"
  end
  if sweep > 0
    let pole_growth = exp(0.1*pole_sigma_per_us)
    echo "c0 $farads pole_growth $&pole_growth pole_sigma_per_us $&pole_sigma_per_us poles $&pole_count"
  end
  let sweep = sweep + 1
end
alter c0 = 2p
.endc
.end

rn32: impedance seen by the 32 MHz motional branch at the regulator's zero-amplitude point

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
* The motional branch is replaced by a 1 A AC current into pa.
xpackage xi xo pa pb vdd package
c0 pa pb 2p
iac pb pa dc 0 ac 1

* R6 COPY
* The extracted regulator is flat and renumbered, so R6 is measured on a copy of its series
* units at the same corner and temperature. A test keeps the copy equal to the schematic.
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
* The default reltol (1e-3) and 1 pS from every node to ground (rshunt, the size of gmin):
* without them the operating point at ss_cold ends in NaN in the regulator. The AC analysis
* is linear about that point; rn_ratio read the same to four digits at 1e-3 and 1e-4
* where both converged.
.options rshunt=1e12

.control
* Run the transient fallback of the operating point for 200 us. Its default of 10 us
* stops while XI is still settling, and at ss, -40 C with bcs passives that state had
* I0 at 60 percent of its DC value.
optran 1 1 1 100n 200u 0
op
let ut = 1.380649e-23*(v(tc)+273.15)/1.602176634e-19
let i0 = i(vi0)
let r6 = -0.1/i(vr6)
* R6 carries both halves of M8, so the branch current is U_T ln(16) / (2 R6).
let i0start = 100*ut*ln(16)/(2*r6)
let i0_ua = i0*1e6
let i0start_ua = i0start*1e6
let i0_start_ratio = i0/i0start
echo "i0_ua = $&i0_ua"
echo "i0start_ua = $&i0start_ua"
echo "i0_start_ratio = $&i0_start_ratio"

ac lin 1 32e6 32e6
let rn = -real(v(pa) - v(pb))
let rn_ratio = rn/40
echo "rn_ratio = $&rn_ratio"
* Load capacitance: the circuit's series capacitance between the pins, C0 taken out.
let zc = 1/(1/(v(pa)-v(pb)) - j(2*3.141592653589793*32e6*2e-12))
let cl_pf = -1e12/(2*3.141592653589793*32e6*imag(zc))
echo "cl_pf = $&cl_pf"

* C0 SWEEP FOR THE DATASHEET
* The same operating point with other crystals' C0, from 0.5 to 7 pF.
foreach farads 0.5p 1p 2p 3p 4p 5p 6p 7p
  alter c0 = $farads
  ac lin 1 32e6 32e6
  let rn_c0 = -real(v(pa) - v(pb))/40
  echo "c0 $farads rn_ratio $&rn_c0"
end
alter c0 = 2p
.endc
.end

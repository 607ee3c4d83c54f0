rn32: impedance seen by the 32 MHz motional branch at the regulator's zero-amplitude point

.include bench/crystal.spice

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
ven en_in 0 {vdd}
vrange range_in 0 {vdd}
xbuf_en en en_in vdd 0 sg13g2_buf_1
xinv_en enb en vdd 0 sg13g2_inv_1
xbuf_range rq range_in vdd 0 sg13g2_buf_1
xinv_range rqb rq vdd 0 sg13g2_inv_1

* BLOCKS
xreg xi en enb vbp ampok vdd 0 xosc_reg
xmirror vbp xo iclk rq rqb vdd 0 xosc_mirror
xcore xi xo rq rqb en enb vdd 0 xosc_core
xclkext xi iclk en enb clk_raw vdd 0 xosc_clkext
xgate clk clk_raw 0 vdd 0 sg13g2_lgcp_1
xw_vbp vbp 0 cparasitic c=30f
xw_iclk iclk 0 cparasitic c=15f
xw_xi xi 0 cparasitic c=40f
xw_xo xo 0 cparasitic c=40f

* CRYSTAL PINS
* The motional branch is replaced by a 1 A AC current into pa.
xpackage xi xo pa pb package
c0 pa pb 2p
iac pb pa dc 0 ac 1

* The zero-current state of the regulator is a DC solution too.
.nodeset v(vbp)={vdd-0.5} v(xreg.vbi)={vdd-0.5} v(xreg.vbr)={vdd-0.55} v(xreg.n7)=0.6 v(xreg.vg)=0.35
+ v(xreg.g6)=0.35 v(xreg.g8)=0.35 v(xreg.n7r)=0.35 v(xreg.s0)=0.2 v(xreg.vnb)=0.3 v(xreg.d6)=0.4
+ v(xreg.su)={vdd} v(xreg.sur)={vdd} v(xi)=0.3 v(xo)=0.7
btemp tc 0 v=temper
* The default reltol (1e-3) and 1 pS from every node to ground (rshunt, the size of gmin):
* without them the operating point at ss_cold ends in NaN in the regulator. The AC analysis
* is linear about that point; rn_ratio read the same to four digits at 1e-3 and 1e-4
* where both converged.
.options rshunt=1e12

.control
op
let ut = 1.380649e-23*(v(tc)+273.15)/1.602176634e-19
let i0 = @n.xmirror.xm2a.nsg13_lv_pmos[ids] + @n.xmirror.xm2b.nsg13_lv_pmos[ids]
let r6 = @n.xreg.xr6.nr1[r0]
* R6 carries both halves of M8, so the branch current is U_T ln(16) / (2 R6).
let i0_min = 0.8*100*ut*ln(16)/(2*r6)
let i0_ua = i0*1e6
let i0_min_ua = i0_min*1e6
echo "i0_ua = $&i0_ua"
echo "i0_min_ua = $&i0_min_ua"
set started = 1
if i0 lt i0_min
  set started = 0
end
ac lin 1 32e6 32e6
let rn = -real(v(pa) - v(pb))
let rn_ratio = rn/40
if $started eq 0
  echo "Error: the regulator sits below its start-up current"
else
  echo "rn_ratio = $&rn_ratio"
end
.endc
.end

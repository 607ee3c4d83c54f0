settle32: analog part of the macro, fast 32 MHz crystal started near the final amplitude

.include bench/crystal.spice
.include bench/integration.spice
.include bench/node_shunts.spice
.include spice/xosc.spice

* SUPPLIES
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* MACRO, PACKAGE AND CRYSTAL
* EN_ANA and RANGE_Q are tied to the rails: the logic only holds them there in this run,
* and the operating point is then the awake one. The clock gate is open, as after READY.
xdut xi xo vdd vdd clk_raw ampok sur vdd 0 xosc_analog
xgate clk clk_raw vdd vdd 0 sg13g2_lgcp_1
xw_clk clk 0 cparasitic c=10f
xpackage xi xo pa pb vdd package
* 180 uA starts the gate at about 45 percent of its regulated amplitude (420 uA at tt,
* sat32). The loop rings with a period near 19 us, and a kick of 180 uA overshoots by 5
* percent against 7 at 260 uA and 16 at 430 uA, so 24 us reads the final amplitude within
* 0.3 percent of a 36 us run.
xcrystal pa pb xtal32_fast ikick=180u

* CLOCK LOAD
xload clk_out clk aux 0 sg13g2_buf_2
cload clk_out 0 5f

.save v(xi) v(xo) i(vdd) i(v.xpackage.vesdi) i(v.xpackage.vesdo)
.tran {1/32e6/100} 24u 0 {1/32e6/100}

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata wave.txt v(xi) v(xo) i(vdd) i(v.xpackage.vesdi) i(v.xpackage.vesdo)
.endc
.end

settle12: analog part of the macro, fast 12 MHz crystal started near the final amplitude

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
xdut xi xo vdd 0 clk_raw ampok sur vdd 0 xosc_analog
xgate clk clk_raw vdd vdd 0 sg13g2_lgcp_1
xw_clk clk 0 cparasitic c=10f
xpackage xi xo pa pb vdd package
* 160 uA starts the gate at about 70 percent of its regulated amplitude (221 uA at tt,
* sat12), so the run is the amplitude loop's answer to a step. The same kick lies above
* the regulated amplitude at the cold corners, where the envelope then falls with a time
* constant near 3.5 us, so the run lasts 28 us.
xcrystal pa pb xtal12_fast ikick=160u

* CLOCK LOAD
xload clk_out clk aux 0 sg13g2_buf_2
cload clk_out 0 5f

.save v(xi) v(xo) i(vdd) i(v.xpackage.vesdi) i(v.xpackage.vesdo)
.tran {1/12e6/100} 28u 0 {1/12e6/100}

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata wave.txt v(xi) v(xo) i(vdd) i(v.xpackage.vesdi) i(v.xpackage.vesdo)
.endc
.end

settle12: whole macro, fast 12 MHz crystal started near the final amplitude

.include bench/crystal.spice
.include bench/integration.spice
.include bench/xosc_ctrl.spice
.include spice/xosc.spice

* SUPPLIES
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* INPUTS
ven en_in 0 {vdd}
vrange range_in 0 0
xbuf_en en en_in aux 0 sg13g2_buf_1
xbuf_range range range_in aux 0 sg13g2_buf_1

* MACRO, PACKAGE AND CRYSTAL
xdut xi xo en range clk ready vdd 0 xosc
xpackage xi xo pa pb package
* 160 uA starts the gate at about 70 percent of its regulated amplitude (221 uA at tt,
* sat12), so the run is the amplitude loop's answer to a step.
xcrystal pa pb xtal12_fast ikick=160u

* CLOCK LOAD
xload clk_out clk aux 0 sg13g2_buf_2
cload clk_out 0 5f

.save v(xi) i(vdd)
.tran {1/12e6/100} 100u 0 {1/12e6/100}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(xi) i(vdd)
.endc
.end

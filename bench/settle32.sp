settle32: whole macro, fast 32 MHz crystal started near the final amplitude

.include bench/crystal.spice
.include bench/integration.spice
.include bench/xosc_ctrl.spice
.include spice/xosc.spice

* SUPPLIES
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* INPUTS
ven en_in 0 {vdd}
vrange range_in 0 {vdd}
xbuf_en en en_in aux 0 sg13g2_buf_1
xbuf_range range range_in aux 0 sg13g2_buf_1

* MACRO, PACKAGE AND CRYSTAL
xdut xi xo en range clk ready vdd 0 xosc
xpackage xi xo pa pb package
* 260 uA starts the gate at about 60 percent of its regulated amplitude (420 uA at tt,
* sat32), so the run is the amplitude loop's answer to a step.
xcrystal pa pb xtal32_fast ikick=260u

* CLOCK LOAD
xload clk_out clk aux 0 sg13g2_buf_2
cload clk_out 0 5f

.save v(xi) i(vdd)
.tran {1/32e6/100} 60u 0 {1/32e6/100}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(xi) i(vdd)
.endc
.end

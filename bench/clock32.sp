clock32: whole macro with the logic, full-Q 32 MHz crystal started at its steady amplitude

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
* 420 uA is the motional current at the regulated amplitude at tt (sat32), so the
* full-Q crystal, which grows slowly, runs at its steady amplitude from the start.
xcrystal pa pb xtal32 ikick=420u

* CLOCK LOAD
xload clk_out clk aux 0 sg13g2_buf_2
cload clk_out 0 5f

.save v(clk) v(ready) v(vdd)
.tran {1/32e6/cycle_points} 16u 0 {1/32e6/cycle_points}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(clk) v(ready) v(vdd)
.endc
.end

wake32: sleep, then EN, fast 32 MHz crystal, whole macro with the logic

.include bench/crystal.spice
.include bench/integration.spice
.include bench/node_shunts.spice
.include bench/xosc_ctrl.spice
.include spice/xosc.spice

* SUPPLIES
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* INPUTS
* EN rises after 6 us of sleep with a 100 ps edge. RANGE is low for the first 4 us and
* then rises, so the macro first sleeps in the state that its operating point holds and
* the sleep current is read there; the range then changes in sleep, as the port table
* allows. (The logic's outputs start low at the operating point, so with RANGE high from
* time zero the bottom plates of C1B and C2B would still be charging through their weak
* pull-ups while the sleep current is read.)
ven en_in 0 pwl(0 0 6u 0 6.0001u {vdd})
vrange range_in 0 pwl(0 0 4u 0 4.0001u {vdd})
xbuf_en en en_in aux 0 sg13g2_buf_1
xbuf_range range range_in aux 0 sg13g2_buf_1

* MACRO, PACKAGE AND CRYSTAL
xdut xi xo en range clk ready vdd 0 xosc
xpackage xi xo pa pb vdd package
xcrystal pa pb xtal32_fast

* CLOCK LOAD
xload clk_out clk aux 0 sg13g2_buf_2
cload clk_out 0 5f

.save v(xi) v(clk) v(ready) v(vdd) v(en) v(range) i(vdd)
.tran {1/32e6/100} 50u 0 {1/32e6/100}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(xi) v(clk) v(ready) v(vdd) v(en) v(range) i(vdd)
.endc
.end

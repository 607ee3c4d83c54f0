start12: 1 us supply ramp with EN tied high and RANGE low, fast 12 MHz crystal, small kick

.include bench/crystal.spice
.include bench/integration.spice
.include bench/node_shunts.spice
.include bench/xosc_ctrl.spice
.include spice/xosc.spice

* SUPPLY RAMP
vdd vdd 0 pwl(0 0 1u {vdd})

* MACRO, PACKAGE AND CRYSTAL
* EN is tied to the ramping supply, so the macro powers up enabled, and RANGE is low.
xdut xi xo vdd 0 clk ready vdd 0 xosc
xpackage xi xo pa pb vdd package
xcrystal pa pb xtal12_fast ikick=2u

* CLOCK LOAD
xload clk_out clk vdd 0 sg13g2_buf_2
cload clk_out 0 5f

.save v(xi) v(vdd) v(xdut.range_q)
.tran {1/12e6/100} 70u 0 {1/12e6/100}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(xi) v(vdd) v(xdut.range_q)
.endc
.end

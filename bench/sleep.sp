sleep: supply current of the whole macro asleep, both ranges, from a transient with EN low

.include bench/crystal.spice
.include bench/integration.spice
.include bench/xosc_ctrl.spice
.include spice/xosc.spice

* SUPPLIES
* Each macro has its own supply, so that each range's current is read alone.
vdd12 vdd12 0 {vdd}
vdd32 vdd32 0 {vdd}
vaux aux 0 {vdd}

* INPUTS
* EN stays low; each macro latches its RANGE while asleep.
xbuf_en en 0 aux 0 sg13g2_buf_1
xbuf_range12 range12 0 aux 0 sg13g2_buf_1
xbuf_range32 range32 aux aux 0 sg13g2_buf_1

* MACROS, PACKAGES AND CRYSTALS
x12 xi12 xo12 en range12 clk12 ready12 vdd12 0 xosc
xpackage12 xi12 xo12 pa12 pb12 package
xcrystal12 pa12 pb12 xtal12
x32 xi32 xo32 en range32 clk32 ready32 vdd32 0 xosc
xpackage32 xi32 xo32 pa32 pb32 package
xcrystal32 pa32 pb32 xtal32

* CLOCK LOADS
xload12 clk_out12 clk12 aux 0 sg13g2_buf_2
cload12 clk_out12 0 5f
xload32 clk_out32 clk32 aux 0 sg13g2_buf_2
cload32 clk_out32 0 5f

.control
save i(vdd12) i(vdd32)
tran 20n 20u 0 20n
* The logic's outputs start low at the operating point, so the 32 MHz macro's range
* latch opens just after time zero; the current is read after 10 us.
meas tran i12 avg i(vdd12) from=10u to=20u
meas tran i32 avg i(vdd32) from=10u to=20u
let i12_na = -i12*1e9
let i32_na = -i32*1e9
echo "i12_na = $&i12_na"
echo "i32_na = $&i32_na"
.endc
.end

sleep: supply current asleep, both ranges, analog part and clock gate with the logic's sleep levels, from a transient

.include bench/crystal.spice
.include bench/integration.spice
.include bench/node_shunts.spice
.include spice/xosc.spice

* SUPPLIES
* Each macro has its own supply, so that each range's current is read alone.
vdd12 vdd12 0 {vdd}
vdd32 vdd32 0 {vdd}
vaux aux 0 {vdd}
* The pads' protection hangs from a supply of its own, so that its leakage is read apart.
vpad vpad 0 {vdd}

* MACROS, PACKAGES AND CRYSTALS
* The analog part and the clock gate of each macro, with EN_ANA, RANGE_Q and the gate
* enable tied to the levels that the logic holds in sleep. One ngspice run can start
* the logic's co-simulation only once, and a second xosc instance would run with its
* logic dead ("This VVP simulation has already run"), so the logic is left out here.
x12 xi12 xo12 0 0 clk_raw12 ampok12 started12 vdd12 0 xosc_analog
xgate12 clk12 clk_raw12 0 vdd12 0 sg13g2_lgcp_1
xpackage12 xi12 xo12 pa12 pb12 vpad package
xcrystal12 pa12 pb12 xtal12
x32 xi32 xo32 0 vdd32 clk_raw32 ampok32 started32 vdd32 0 xosc_analog
xgate32 clk32 clk_raw32 0 vdd32 0 sg13g2_lgcp_1
xpackage32 xi32 xo32 pa32 pb32 vpad package
xcrystal32 pa32 pb32 xtal32

* CLOCK LOADS
xload12 clk_out12 clk12 aux 0 sg13g2_buf_2
cload12 clk_out12 0 5f
xload32 clk_out32 clk32 aux 0 sg13g2_buf_2
cload32 clk_out32 0 5f

.control
save i(vdd12) i(vdd32) i(vpad)
tran 20n 20u 0 20n
meas tran i12 avg i(vdd12) from=10u to=20u
meas tran i32 avg i(vdd32) from=10u to=20u
meas tran ipad avg i(vpad) from=10u to=20u
let i12_na = -i12*1e9
let i32_na = -i32*1e9
echo "i12_na = $&i12_na"
echo "i32_na = $&i32_na"
* The four pads of both macros, to their ring supply
let pad_na = -ipad*1e9
echo "pad_na = $&pad_na"
.endc
.end

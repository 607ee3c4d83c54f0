clock12: analog part of the macro and the clock gate, full-Q 12 MHz crystal started at the corner's regulated amplitude

.include bench/crystal.spice
.include bench/integration.spice
.include spice/xosc.spice

* SUPPLIES
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* MACRO AND PACKAGE
* EN_ANA and RANGE_Q are tied to the rails: the logic only holds them there in this run,
* and the operating point is then the awake one. The clock gate is open, as after READY.
xdut xi xo vdd 0 clk_raw ampok sur vdd 0 xosc_analog
xgate clk clk_raw vdd vdd 0 sg13g2_lgcp_1
xw_clk clk 0 cparasitic c=10f
xpackage xi xo pa pb vdd package

* CRYSTALS
* Each crystal hangs from the package pin through a resistor of 1 mohm (in) or 1 Tohm
* (out). The first run finds the regulated motional current with the fast crystal; the
* second starts the full-Q crystal at that current, because its own envelope would take
* milliseconds to get there. The second run's operating point is found afresh (alterparam
* and reset): started from the first run's last point it failed at ff_cold and fell back
* to a transient operating point with the wrong amplitude.
.param fast_r=1m full_r=1e12 fast_kick=160u full_kick=0
rfast pa fa {fast_r}
xfast fa pb kfast xtal12_fast_set
vkfast kfast 0 dc {fast_kick}
rfull pa fu {full_r}
xfull fu pb kfull xtal12_set
vkfull kfull 0 dc {full_kick}

* XI and the gate XG hang on long pseudo-resistors, so the operating point gets a start.
.nodeset v(xi)=0.6 v(xo)=0.6 v(xdut.xcore.xg)=0.2

* CLOCK LOAD
xload clk_out clk aux 0 sg13g2_buf_2
cload clk_out 0 5f

.control
set wr_singlescale
set wr_vecnames
let period = 1/12e6

* REGULATED AMPLITUDE, FAST CRYSTAL
save v(xi) i(l.xfast.lm)
* A 50th of a period stopped with "timestep too small" at ss_cold.
let step = period/100
tran $&step 16u 0 $&step
let from = 16u - 10*period
meas tran ihi max i(l.xfast.lm) from=$&from to=16u
meas tran ilo min i(l.xfast.lm) from=$&from to=16u
let imotional = (ihi - ilo)/2
wrdata wave_fast.txt v(xi)

* CLOCK, FULL-Q CRYSTAL
alterparam fast_r = 1e12
alterparam full_r = 1m
alterparam fast_kick = 0
alterparam full_kick = $&imotional
reset
save v(xi) v(clk) v(vdd)
let step = period/cycle_points
tran $&step 10u 0 $&step
wrdata wave.txt v(xi) v(clk) v(vdd)
.endc
.end

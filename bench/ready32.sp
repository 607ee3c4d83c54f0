ready32: wake with the full-Q 32 MHz crystal started just below the AMPOK threshold, whole macro with the logic

.include bench/crystal.spice
.include bench/integration.spice
.include bench/node_shunts.spice
.include bench/xosc_ctrl.spice
.include spice/xosc.spice

* SUPPLIES
vdd vdd 0 {vdd}
vaux aux 0 {vdd}

* INPUTS
* EN and RANGE are high from time zero. The logic's outputs start low at the operating
* point, so the macro wakes just after time zero with the crystal already ringing.
xbuf_en en aux aux 0 sg13g2_buf_1
xbuf_range range aux aux 0 sg13g2_buf_1

* MACRO AND PACKAGE
xdut xi xo en range clk ready vdd 0 xosc
xpackage xi xo pa pb vdd package

* CRYSTAL
* The kick is a share of the regulated motional current, which follows U_T as the
* regulated amplitude does: 433 uA at 27 C (286 mV) and 338 uA at ss_cold (208 mV, the
* same scaling gives 336 uA). kick_share must sit just below the AMPOK threshold over
* the regulated amplitude (0.76 at ss_cold, at most 0.74 at tt). The envelope near the
* threshold moves with a time constant of hundreds of microseconds, so a lower share
* makes the run much longer, and a higher one reads V1 high. Set it again whenever the
* comparator changes.
xcrystal pa pb kick xtal32_set
bkick kick 0 v = {kick_share*433e-6/300.15}*(temper + 273.15)

* CLOCK LOAD
xload clk_out clk aux 0 sg13g2_buf_2
cload clk_out 0 5f

* END OF RUN
* A copy of READY delayed by about 0.3 us stops the run, so a few cycles follow the
* rising edge of READY. The stop level is 0.8 V because READY reads VDD/2 (unknown) at
* the operating point.
bready ready_copy 0 v = v(ready)
rready ready_copy ready_late 1k
cready ready_late 0 0.5n

.param kick_share=0.76

.control
set wr_singlescale
set wr_vecnames
let period = 1/32e6
let step = period/100
save v(xi) v(vdd) v(ready) v(xdut.ampok) v(ready_late)
stop when v(ready_late) > 0.8
tran $&step 40u 0 $&step
wrdata wave.txt v(xi) v(ready) v(xdut.ampok) v(vdd)
rusage totcputime
.endc
.end

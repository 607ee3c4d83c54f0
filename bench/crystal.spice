* CRYSTALS
* The fast models cut L_m twentyfold and raise C_m twentyfold.
* ikick is the motional current at time zero: the source holds it in L_m through
* the operating point and lets go after 10 ps, so the crystal starts ringing at
* that current amplitude.

.subckt xtal12 a b ikick=0
lm a m1 '1/((2*3.141592653589793*12e6)**2*10f)'
cm m1 m2 10f
rm m2 b 80
c0 a b 2p
ik m1 a pwl(0 {ikick} 10p 0)
.ends xtal12

.subckt xtal12_fast a b ikick=0
lm a m1 '1/((2*3.141592653589793*12e6)**2*10f)/20'
cm m1 m2 200f
rm m2 b 80
c0 a b 2p
ik m1 a pwl(0 {ikick} 10p 0)
.ends xtal12_fast

.subckt xtal32 a b ikick=0
lm a m1 '1/((2*3.141592653589793*32e6)**2*5f)'
cm m1 m2 5f
rm m2 b 40
c0 a b 2p
ik m1 a pwl(0 {ikick} 10p 0)
.ends xtal32

.subckt xtal32_fast a b ikick=0
lm a m1 '1/((2*3.141592653589793*32e6)**2*5f)/20'
cm m1 m2 100f
rm m2 b 40
c0 a b 2p
ik m1 a pwl(0 {ikick} 10p 0)
.ends xtal32_fast

* PACKAGE
* Chip pads xi and xo, package pins pa and pb, pad ring supply vpad. Each pad carries the
* kit's primary protection, diodevss_2kv to ground and diodevdd_2kv to vpad, beside 0.4 pF
* of pad metal and routing. Bond wire 1.5 nH and 0.2 ohm, package and board 1.0 pF, 0.2 pF
* between the pins. vesdi and vesdo read the diodes' current.

.subckt package xi xo pa pb vpad
cpadi xi 0 0.4p
cpado xo 0 0.4p
vesdi xi esdi 0
xdni vpad esdi 0 diodevss_2kv
xdpi vpad esdi 0 diodevdd_2kv
vesdo xo esdo 0
xdno vpad esdo 0 diodevss_2kv
xdpo vpad esdo 0 diodevdd_2kv
lbi xi bi 1.5n
rbi bi pa 0.2
lbo xo bo 1.5n
rbo bo pb 0.2
cpkga pa 0 1.0p
cpkgb pb 0 1.0p
cpins pa pb 0.2p
.ends package

* CRYSTALS WITH A SET KICK
* As above, but the motional current at time zero is v(k) in amperes, so that a control
* loop can set it with alter between runs.

.subckt xtal12_set a b k
lm a m1 '1/((2*3.141592653589793*12e6)**2*10f)'
cm m1 m2 10f
rm m2 b 80
c0 a b 2p
bk m1 a i = v(k)*max(0, 1 - time/10p)
.ends xtal12_set

.subckt xtal12_fast_set a b k
lm a m1 '1/((2*3.141592653589793*12e6)**2*10f)/20'
cm m1 m2 200f
rm m2 b 80
c0 a b 2p
bk m1 a i = v(k)*max(0, 1 - time/10p)
.ends xtal12_fast_set

.subckt xtal32_set a b k
lm a m1 '1/((2*3.141592653589793*32e6)**2*5f)'
cm m1 m2 5f
rm m2 b 40
c0 a b 2p
bk m1 a i = v(k)*max(0, 1 - time/10p)
.ends xtal32_set

.subckt xtal32_fast_set a b k
lm a m1 '1/((2*3.141592653589793*32e6)**2*5f)/20'
cm m1 m2 100f
rm m2 b 40
c0 a b 2p
bk m1 a i = v(k)*max(0, 1 - time/10p)
.ends xtal32_fast_set

* FULL-Q INTEGRATION
* The trapezoidal rule lowers an LC's frequency by (omega h)^2/12, 146 ppm at a 150th of
* a period, and the clock measurement takes that out from the steps it ran (bench/post.py).
* Gear would damp the crystal instead.
* rshunt puts 1 pS from every node to ground, the size of gmin. Without it the sleep
* operating point of one ss_cold mismatch sample and one ff_cold run of settle12 ended in
* NaN in the regulator; with it they converge, and the shunts draw about 1 pA a node.
.options method=trap rshunt=1e12
* The trapezoidal rule rings on the clock nodes after an edge taken in one big step, and
* the next step's Newton iteration then failed down to 1e-21 s in many runs at a looser
* truncation tolerance (7, 3 and 2, with gmin, chgtol or reltol changed as well) and at 1
* with a step of a 50th of a period. A truncation tolerance of 1, as d_cosim sets it, and
* a 100th of a period ran every corner (doc/failures.md).
.options trtol=1
.param cycle_points=150
.csparam cycle_points=150

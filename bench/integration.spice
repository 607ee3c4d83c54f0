* FULL-Q INTEGRATION
* The trapezoidal rule lowers an LC's frequency by (omega h)^2/12, so the full-Q benches
* step at most a 500th of a period (13 ppm); Gear would damp the crystal instead.
* rshunt puts 1 pS from every node to ground, the size of gmin. Without it the sleep
* operating point of one ss_cold mismatch sample and one ff_cold run of settle12 ended in
* NaN in the regulator; with it they converge, and the shunts draw about 1 pA a node.
.options method=trap rshunt=1e12
.param cycle_points=500

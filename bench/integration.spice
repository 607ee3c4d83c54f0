* FULL-Q INTEGRATION
* The trapezoidal rule lowers an LC's frequency by (omega h)^2/12, so the full-Q benches
* step at most a 500th of a period (13 ppm); Gear would damp the crystal instead.
.options method=trap
.param cycle_points=500

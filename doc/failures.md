# Design failures

Each note gives the figure that missed, its cause and the fix. Attempts at a limit that is
still missed are numbered under it.

## Full-Q integration step

- Figure: the 32 MHz crystal model alone, shorted and kicked, rang 36.5 ppm below
  1/(2 pi sqrt(L_m C_m)) with the trapezoidal rule at a maximum step of a 300th of a period
  (146 ppm at 150 points, 9.3 ppm at 600, 3.4 ppm at 1000; ngspice 45, build/xtal).
- Cause: the trapezoidal rule lowers an LC's frequency by (omega h)^2/12, which is 37 ppm
  at 300 points a cycle, above the 20 ppm that the crystal test allows.
- Fix: the full-Q benches step at most a 500th of a period (bench/integration.spice), which
  rings 13 ppm low. tests/test_crystal.py fails at 300 points and passes at 500.

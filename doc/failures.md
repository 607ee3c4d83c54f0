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
- The whole macro with the full-Q 32 MHz crystal (clock32 at tt, ngspice run on copies of
  the deck that signoff sim wrote, with cycle_points changed) reads pull_ppm 350.6 at 150
  points a cycle, 454.7 at 300 and 481.1 at 600, and 477.2 at the benches' 500 (signoff sim
  clock32 --corner tt). Adding back (omega h)^2/12 (146, 37, 9 and 13 ppm) puts all four
  near 490 ppm, so at 500 points the clock rows read about 13 ppm low. Duty moved by less
  than 0.01 percent.

The notes below come from the first cut of each leaf block, simulated alone at the corner
named; those block decks were scratch work and are not kept, and where a figure was not
written down at the time the note says so. Figures from the kept benches name their bench
and corner.

## Core: the plan's gate-to-drain shift

- Figure: with the drain-over-gate DC shift of the plan, V_D0 sat only about 0.2 V above
  V_G0, and M1's V_DS - V_DSAT at the drain trough was -85 to -100 mV at the regulated
  amplitude (core alone).
- Cause: the shift left M1 at the edge of triode at every drain trough (review finding R1).
- Fix: the DC path from XO to XI is a long PMOS pseudo-resistor run saturated (M3A, M3B,
  0.3/10 um), which sources I0/200 into XI, so V_D0 is a PMOS V_SG, near 0.6 V; an NMOS
  replica M8 of M1 at I0/200 sets V_G0 (Fig. 5.7, T5).

## Core: diode clamp on XI

- Figure: a diode clamp tried on XI in place of the replica (figure not kept).
- Cause: a clamp does not follow M1's gate DC as the amplitude grows.
- Fix: the replica M8, which pulls the gate DC down as M1 does at any amplitude.

## Core: replica conducting backwards

- Figure: at 105 C the replica M8 at L = 0.5 um conducted backwards at the XI troughs,
  which swing to -0.6 V about the gate DC.
- Cause: the replica's drain is its gate, XI; the trough takes it below its source.
- Fix: L = 0.3 um, the length of M1, so the replica tracks M1's threshold.

## Core: slow bias settling

- Figure: the gate and drain DC settled more slowly after enable than the fast-crystal
  benches run (figure not kept).
- Cause: the bias path's current, I0/200, into the C1 and C2 banks.
- Fix: none in the core; the settle and start benches run long enough to show it, and the
  model bench will take the bias time constant.

## Core: range imbalance

- Figure: with one M1 segment and one pseudo-resistor for both ranges, the two ranges met
  5 R_m with very unequal margins (figure not kept).
- Cause: I0 and the bias current were the same in both ranges.
- Fix: the mirror adds a second segment M2B at 32 MHz (52 + 48 units) and the core a
  second pseudo-resistor M3B, so the current density and V_D0 stay those of 12 MHz.

## Core: replica back-conduction at ff_hot

- Figure: rn32 at ff_hot read the core off its bias with the 0.5 um replica.
- Cause: as above, the replica's leakage at 105 C.
- Fix: replica at L = 0.3 um (the note above); rn32 at ff_hot reads 10.87 R_m (.ci/run on a clean clone of commit 9f1f8d0, 2026-12-24).

## Core: G2 over its budget

- Figure: the drain-side loss G2 at 32 MHz is 131 uS at tt against the plan's 80 uS
  (core and mirror, AC at the start-up bias).
- Cause: the output conductance of M1 at L = 0.3 um and of the 100-unit mirror.
- Fix: none yet; rn_32m still reads 8.35 R_m or more at every corner (.ci/run on a clean clone of commit 9f1f8d0, 2026-12-24),
  and G2 goes into the model bench.

## Regulator: M6 gate below VSS

- Figure: the sensing gate swung below VSS at the troughs of a 400 mV gate amplitude
  (figure not kept).
- Cause: the attenuator's DC sat too low for the swing that it passes.
- Fix: a 0.3 V PTAT level shift from N7 to VG and a source lift of about 0.16 V under the
  sensing pair.

## Regulator: wide PSP fingers

- Figure: M6 as one wide finger missed the weak-inversion curve (figure not kept).
- Cause: the PSP model's width dependence of a single wide finger.
- Fix: M6 is 24/1.5 um in six fingers; M8 is sixteen times that in two halves of 96.

## Regulator: DIBL

- Figure: at a short length the sensing pair's current followed V_DS over the cycle
  (figure not kept).
- Cause: drain-induced barrier lowering.
- Fix: L = 1.5 um for M6 and M8, with cascodes holding their drains.

## Regulator: slow VBP loop

- Figure: VBP settled slowly after enable (figure not kept).
- Cause: the mirror bank of 170 units loads VBP.
- Fix: an internal diode keeps VBP out of the positive loop, and compensation sits on N7.

## Regulator: V_DS6 collapse

- Figure: V_DS6 near 50 mV at tt and nothing at ff_hot without cascodes (review finding R2).
- Cause: R4 ties M6's drain DC to its gate DC.
- Fix: diode cascode M6C whose level shift sets V_DS6; reg bench reads 8.2 U_T at ss_cold
  and 10.1 at tt (.ci/run on a clean clone of commit 9f1f8d0, 2026-12-24).

## Regulator: start-up detector fooled

- Figure: the start-up detector saw its own kick and released with I0 still low (figure
  not kept).
- Cause: it sensed a current that the kick itself makes.
- Fix: the detector senses the current in M8B, not the kick.

## Regulator: regulation curve against (5.48)

- Limit: I0(V1) within 5 percent of (5.48) (own row reg_curve).
- Attempt 1: cascoded pair and attenuator near 0.4 against the design ratio: 17 to 18
  percent at tt.
- Attempt 2: the ratio taken from the AC small-signal ratio as drawn: 7.8 percent at one
  corner, 18 percent at another (figures not kept by corner).
- Attempt 3: reg bench at tt with the drawn ratio and n from the operating point: 17.4
  percent (signoff sim reg --corner tt).
- After the attenuator change (C4 0.53 pF): 7.3 percent at ss_cold, 16.5 at tt, 17.7 at
  ff_cold, 18.2 at ff_hot and ss_hot (.ci/run on a clean clone of commit 9f1f8d0, 2026-12-24).
- Cause: the loop moves the source lift with I0, so I0(V1) is not the open-loop (5.48).
- Stays in signoff/pending with its best figure.

## Regulator: sleep current

- Figure: 24.7 nA at ss_hot in sleep, within the 100 nA at tt, and 3.2 nA at tt (reg
  bench).
- Cause: leakage of the 384 um sensing halves when hot.
- Fix: none needed for the row.

## Extractor: unequal gate areas

- Figure: the duty moved with the corner when the input pair had unequal gate areas
  (figure not kept).
- Cause: the two edges of A saw different channel charge.
- Fix: the PMOS has the gate area of MN1 (0.6 um2) and W/L puts the trip at VDD/2: -22 to
  +26 mV over the corners (clkext bench).

## Extractor: pseudo-resistor rectification

- Figure: a long NMOS with its gate at VDD as the coupling resistor moved the mean of G
  by 16 to 48 mV.
- Cause: the pseudo-resistor conducts unequally on the two halves of the sine.
- Fix: a 254 kohm poly resistor, which is linear, to the replica's trip voltage VR.

## Extractor: weak buffer

- Figure: a minimum output stage gave slow clk_raw edges into the clock gate and the
  logic's flops, about 20 fF (figure not kept).
- Fix: inv_2 strength.

## Extractor: the plan's self-bias

- Figure: the input inverter biased through its own feedback (figure not kept).
- Cause: its trip point and the bias point moved apart with the swing.
- Fix: AC coupling (0.25 pF) to a replica inverter with its input tied to its output,
  which holds VR at the trip point.

## Extractor: A held high in sleep

- Figure: held high, A leaked 2.5 nA at tt through MN1 and the off MN2.
- Fix: A is held low in sleep; the clkext sleep current is 1.4 nA at tt and 68 nA at
  ff_hot.

## Control logic: range latch with EN tied high

- Figure: powered up with EN high, range_q kept its power-up state, since the latch was
  transparent only while en_ana was low.
- Cause: en_ana is high from the start when EN is tied high.
- Fix: range_q is transparent while en_ana or AMPOK is low; RANGE must be stable while EN
  is high. Own rows start_range_12m and start_range_32m.

## Control logic: gate flops unknown with AMPOK high before the first clock

- Figure: ready32 at ff_hot read READY at the bridge's unknown level from 2 ns to 9.35 us
  (sign-off run of e9f9317). The logic bench's case with AMPOK high from power-up and no
  clock yet counted 320 unknown outputs (clk_en and READY).
- Cause: the gate enable and its two delayed copies were cleared only by a falling edge
  of AMPOK. At ff_hot the comparator reads high before the first cycle, so they kept
  their power-up state until the first falling clk_raw edge, and in silicon a flop that
  powers up set would open the gate with no cycle counted.
- Fix: those flops and the ready counter are also cleared while STARTED is low, which it
  is from power-up until the replica runs. ctrl_bench then reads 0 failures and 0
  unknown outputs (signoff sim signoff/xosc.toml ctrl_bench).

## Bench: d_cosim time reversal

- Figure: one of six mismatch runs of settle32 at tt stopped with "time reversal
  (1.0094478e-05->1.009447652e-05) in Icarus Shim VPI" (signoff sim settle32 --corner tt).
- Cause: ngspice rejected a step that Icarus had already passed by 1.5 ps, more than one
  time unit of Icarus at a 1 ps precision.
- Fix: the control logic, which has no delays, runs at `timescale 1ns / 1ns.

## Bench: sleep current read while the bottom plates recharged

- Figure: wake32 at tt read 867 nA of sleep current against 100 nA (own row sleep_current).
- Cause: the logic's outputs start low at the operating point, so range_q rose just after
  time zero with RANGE high, and the bottom plates of C1B and C2B were still charging
  through their 0.15/10 um pull-ups (about 70 us for 3 pF) while the current was read.
  The macro was not in a settled sleep.
- Fix: RANGE stays low for the first 4 us of the wake bench and the sleep current is read
  before it rises; the range then changes in sleep. 14.3 nA at tt (signoff sim wake32
  --corner tt).

## Bench: convergence of the whole macro

- Figure: in the first full sign-off run, settle12 at ss_cold, mismatch sample 3, found no
  operating point (gmin and source stepping failed, the regulator's nodes went to NaN), and
  settle12 at ff_cold stopped at 18.85 us with "timestep too small".
- Cause: the sleep state leaves nodes of the regulator held only by off devices, and
  Newton's steps there reached NaN in the device models. More iterations (itl4 = 50,
  itl1 = 500, 20 gmin and source steps) did not help.
- Fix: rshunt = 1e12 in bench/integration.spice, 1 pS from each node to ground. Both runs
  then finished: 202.4 mV and 234.5 mV (ngspice on copies of the decks that the run
  wrote).
- Later, after the changes to M3, C4 and MSD, rn12 and rn32 at ss_cold found no operating
  point either (.ci/run on a clean clone). The rn decks now take the same 1 pS shunts:
  10.64 and 9.29 R_m at ss_cold (ngspice on copies of those decks), and five corners met
  by signoff sim rn12 and rn32.
- With the core and regulator extracted, the first whole runs (.ci/run on clean clones of
  commits 2d3a853 and ccb96da) stopped with "timestep too small" in settle12 at ff_hot
  (mismatch sample 4, at 12.69 us, node s0 of the regulator), start12 at ff_cold, and
  clock12 at ss_cold and ss_hot (in the fast-crystal phase at a 50th of a period, on
  en_ana_b, s0 and AMPOK).
- Fix: 10 aF from every node to ground (cshunt) in the benches that read no frequency.
  settle12 at ff_hot, sample 4, then reads 391.59 mV, against 391.70 mV with 100 aF and
  391.95 mV with reltol 1e-4 instead; start12 at ff_cold finishes too (ngspice on copies
  of the decks that the run wrote). The shunt also lands on the crystal's inner nodes,
  where clock12's pull read 150 ppm at ss_cold against 653 ppm in the sign-off run of 9f1f8d0 (10 aF
  on a 10 fF C_m), so the clock
  benches go without it and run their fast phase at a 100th of a period.

## Core: M1 margin at 12 MHz when hot

- Limit: M1's V_DS - V_DSAT at least 100 mV over the cycle (own row sat_m1_12m).
- Figure: 85.7 mV at ss_hot and 92.6 mV at ff_hot (first full sign-off run); the 32 MHz
  range kept 116 mV or more.
- Cause: hot, the regulated amplitude is largest (322 to 383 mV) and the gate DC falls to
  34 and -136 mV, so the gate peak meets the drain trough with V_D0 only 408 and 455 mV.
- Fix: the pseudo-resistor M3A, M3B at L = 20 um instead of 10 um, which raises V_SG and
  so V_D0 at the same current: 107.4 mV at ss_hot and 129.6 mV at ff_hot (signoff sim
  sat12, five corners).

## Regulator: amplitude centring

- Limit: start_32m, gate amplitude at least 200 mV after a supply ramp at 1.08 V, -40 C.
- Figure: 199.6 mV at ss_cold (first full sign-off run); the envelope's minimum over the
  last half of the run fell on the loop's undershoot, about 6 mV below the settled 206 mV.
- Cause: the window of 200 to 400 mV held 203 to 383 mV over the corners, 1.5 percent from
  its lower edge and 4.5 percent from its upper one.
- Fix: attenuator top C4 from 0.55 to 0.53 pF, which raises V1 by about 2 percent:
  203.6 mV (signoff sim start32 --corner ss_cold).

## Regulator: start-up detector against a high amplitude

- Figure: clock12 and clock32 at ff_cold never raised READY (first full sign-off run).
  AMPOK fell every 2.3 us and rose again.
- Cause: the full-Q crystal starts at the amplitude regulated at tt, 278 mV, above the
  230 mV regulated at ff_cold, and decays only with 2 L_m / R_m (250 us). Meanwhile the
  loop cut the branch current below the start-up detector's pull-down (about 0.1 uA, a
  sixth of the replica current), so the detector took the loop for dead, kicked VBI and
  held AMPOK low, which cleared the ready count.
- Fix: the detector's pull-down MSD from 0.5/16 to 0.15/20 um, a 25th of the replica
  current, still far above the leakage of the zero-current state.

## Bench: CPU of the whole sign-off run

- Limit: the whole .ci/run within 200 CPU minutes, so that it ends in under 100 minutes on
  two cores.
- Figure: 478 CPU minutes in the sign-off run of commit 9f1f8d0; settle12 and settle32
  took 354 of them, 23 runs each (five corners and six mismatch samples at three corners).
  With the core and regulator extracted, one settle32 run at tt took 544 CPU seconds for
  212 thousand time points (2.6 ms a point, 3.7 Newton iterations a point), settle12 226
  seconds, clock32 411, clock12 286, start32 491 and wake32 569 (signoff sim BENCH
  --corner tt, time(1) user seconds over the runs, 8 cores shared by about 20 processes).
- Cause: 123 PSP devices evaluated at every point, and at least 100 points a cycle. The
  clock edges add about half as many again and a sixth of all points are rejected.
- Attempt 1, solver settings: a truncation tolerance of 7, 3 or 2 (with gmin, chgtol or
  reltol changed as well), and a step of a 50th of a period at a tolerance of 1, each
  stopped with "timestep too small" in some runs (see the convergence note above). Only a
  tolerance of 1 with a 100th of a period ran every corner, so the step stays.
- Attempt 2, tie cells for idle logic: the settle and clock benches drive the analog part
  alone, with en_ana and range_q tied to the rails and the clock gate from the kit, and
  no d_cosim bridge. That took 0.62 of the CPU of the whole macro with its logic.
- Attempt 3, start state and run length: settle32 from 36 to 24 us with the kick lowered
  from 260 to 180 uA, since the loop rings with a period near 19 us and a smaller kick
  overshoots less (5 percent against 7 at 260 uA and 16 at 430 uA). At tt it reads
  286.97 mV against 286.37 mV, settle_pct 2.29 against 1.54 percent and idd_ua 51.4
  against 50.2 uA, at 365 CPU seconds against 544 (ngspice on copies of the deck that
  signoff sim wrote, with the kick and the length changed). settle12 from 36 to 16 us:
  286.39 against 287.02 mV and 111 CPU seconds a run against 226. clock12's fast-crystal
  phase from 40 to 16 us: duty 50.310 against 50.310 percent, pull 687.7 against 688.3 ppm,
  159 CPU seconds against 286 (signoff sim BENCH --corner tt).
- settle12 at 16 us then missed settle_12m in the first whole run with these benches
  (.ci/run on a clean clone of commit 2d3a853): 5.63 percent at ff_cold, 5.39 at ss_hot
  and up to 5.93 at ss_cold with mismatch. The kick of 160 uA lies above the regulated
  amplitude at the cold corners and far below it at ss_hot, and the envelope there still
  moved with a time constant near 3.5 us in the last half of the run. settle12 now runs
  28 us; that run's envelopes put the last half within about 2 percent at every corner.
  settle32 at 24 us read at most 4.65 percent (ff_cold), where the loop still rings.
- Result: the whole .ci/run on a clean clone of commit 8e53097 took 399 user minutes and
  52 minutes of wall time on 8 cores; settle32 136, settle12 75 and clock32 36 minutes
  (README table). The 10 aF shunts and the finer fast phase of the clock benches, both
  needed for convergence with the extracted regulator, and the new ready32 and sleep
  benches are part of that figure.
- The rest is the loop's own settling and the locked corners and samples, so the budget
  stays in signoff/pending with that figure.
- Attempt 4, solver settings again with the node shunts in place (ngspice on copies of
  the settle32 deck at tt, then signoff sim of whole benches into build/, 2026-12-25).
  At tt, settle32 took 364 CPU seconds at a truncation tolerance of 1 and a 100th of a
  period (144 thousand points, 25 thousand rejected); 230 s at a tolerance of 7, 145 s at
  7 with a 50th of a period, and it stopped with "timestep too small" at 7 with a 30th.
  A tolerance of 2, or reltol 2e-3, took 17 percent fewer points; itl4 and newtrunc
  changed nothing. Without the clock gate and its buffer load it took 211 s, but those
  are part of what the supply-current row measures. Where the runs finished, the
  figures stayed within 0.3 percent of amplitude and 0.1 point of settling.
  Over the 23 runs of settle12 a tolerance of 7 stopped 10 runs at a 50th of a period
  (on xclkext a and b, the regulator's sub and s0, AMPOK, en_ana_b) and one at a 100th
  (ff_hot sample 4, on sub while AMPOK rose; with a tolerance of 1 the same sample runs
  and the start-up detector stays high, so the circuit does nothing wrong there);
  settle32 at 7 with a 50th stopped ss_cold sample 6. A sign-off run that loses a run
  fails, so the tolerance stays at 1. Kept: the reg bench at 0.8 ns in place of 0.4 ns
  (gear, no clock edges): at the five corners vds6_ut, i6start_ua and ampok_mv moved by
  under 0.1 percent, i_sleep_na by 0.6 percent and reg_err_pct by at most 0.4 points
  (15.56 to 15.95 at ss_hot), at half the CPU. Not kept: sat12 and sat32 at a 50th of a period, where
  the steady-amplitude search moved by 3.2 percent at ss_cold (209.2 to 202.5 mV) and
  its power error rose to 0.09 of its 0.1 limit.
- Result after attempt 4: the whole .ci/run on a clean clone of commit e9f9317, run as
  `time taskset -c 0,1 bash .ci/run`, took 355 user minutes and 179 minutes of wall time
  on two cores; settle32 134.9, settle12 61.9 and clock32 32.7 minutes, reg 16.7 against
  31.6 before (README table). The budget stays in signoff/pending with that figure.
- Analysis: what rings. In a settle32 run at tt with inner nodes saved (trtol 7, which
  ran there), the envelope peaks at 307 mV near 6 us and dips to 281 mV near 16.5 us;
  VG and the M8 gate fall from 380 to 260 mV by 10.5 us and return to 273 mV by 21 us,
  and XI's DC level falls from 258 to 54 mV by 8 us and comes back to about 75 mV by
  17 us. With CVG, the capacitor on VG behind the 1.9 Mohm level shift RLS, cut to a
  quarter or to 2 x 2 um, the envelope moved by under 2 mV at each 2 us point, and with
  the core's pseudo-resistors four times wider (0.3 to 1.2 um) by under 3 mV. CS0 at a
  quarter raised the envelope by about 2 percent and C6 at a quarter (part of the
  attenuator's return) lowered it by 8 percent, and both rang as before: a 6 to 8
  percent overshoot and a dip some 8 us later. So neither VG's filter, XI's bias through
  the pseudo-resistors, S0 nor N7 is the loop's second state (ngspice on copies of the
  extracted netlists, tt). The regulator alone, driven by a sine stepped by 50 mV (reg
  bench at tt), settles its current with a time constant near 1.5 us and a tail of a
  few microseconds. Near regulation the envelope's loop gain is about 7/tau_env
  (tau_env = 2 L_m / R_m = 12.4 us for the fast 32 MHz crystal, with I0 moving 100
  percent for 10 percent of V1 and |R_n| as I0^0.7); a regulator lag of 3 to 4 us then
  gives a period near 17 us and a damping ratio near 0.3, as seen. So the likely second
  state is that tail, the regulator's self-biased loop settling slowly near the top of
  its curve, which no single capacitor above sets. Not confirmed by a run. A better
  damped loop would let the settle and clock benches run shorter; that is a change to
  the circuit and its layout, not to the bench.
- Attempt 5, a better damped loop (ngspice on copies of the extracted netlists of the
  sign-off run of e9f9317, 2026-12-25). The cycle-averaged inner nodes of settle32 at tt
  show where the lag sits. N7 bottoms at 593 mV at 7.5 us with the envelope's peak, but
  VG, and with it G8 and the mirror gate VBP, turns only near 11 us. VG hangs from N7
  through the 3.7 Mohm level shift RLS and carries about 2.6 pF (CVG, and C4, C7, CB and
  C5 behind R4 and R5), which is a pole near 5 us. With RLS a tenth as long and the
  level-shift current ten times larger (MLSN and MLSP as ten units each of the devices
  they mirror, so the finger widths still match MB1 and MBP), VG followed N7 within
  about 0.5 us. settle32 then overshot by 4 percent against 6, and settle_pct fell from
  2.29 to 1.04 percent at tt and from 4.66 to 1.01 percent at ff_cold, while settle12 at
  ff_cold fell from 2.13 to 0.30 percent. The shorter runs that this would allow are
  still set by that first overshoot: cut to 20 us, settle32 read 3.72 percent at ss_cold.
  Not adopted: the mismatch between the two level-shift mirrors now flows into M6's
  branch ten times larger, which moved the regulated amplitude by up to 4 percent.
  settle12 read 405.7 mV at ff_hot against 388.8 mV and 205.9 mV at ss_cold against
  208.6 mV, and the supply current rose by 0.7 to 5 uA. A level shift whose current
  cannot reach N7 (or one that is balanced by construction) would keep the damping
  without the offset. It changes the regulator's topology and needs its own review.
  With RLS as drawn and only C5 and CVG cut to 2 x 2 um, settle32 at tt overshot to
  299 mV against 304 mV and read settle_pct 1.69 percent against 2.29, at 288.1 mV:
  the rest of VG's load is the attenuator behind R4 (C4 and C7), and VG still turned
  3 us after N7. With RLS and MLSP moved to the replica's diode N7R, so that VG no
  longer moves with the loop, the regulator left its operating point and the envelope
  died to 36 mV: V_DS6 relies on VG following N7.

- Result after attempt 5: the whole .ci/run on a clean clone of commit 8a51b38, run as
  `time taskset -c 0,1 bash .ci/run`, took 313 user minutes and 158 minutes of wall time
  on two cores; settle32 113.0, settle12 59.3 and clock32 26.7 minutes (README table). No
  bench changed against the run of e9f9317 (355 minutes), so the difference is the
  machine's load. The budget stays in signoff/pending.

- Result after the planted model fault: the whole .ci/run on a clean clone of commit
  b30b48a, run as `/usr/bin/time -v bash .ci/run` on eight cores with an empty HOME,
  took 347 user and 2 system minutes and 46.5 minutes of wall time; settle32 120.1,
  settle12 58.2 and clock32 28.5 minutes, the model bench 11.6 and its fault's rerun 12.3
  (README table). The benches are those of the run of 8a51b38 with the model and pull
  benches and the fault added, so the budget stays in signoff/pending. Damping the
  amplitude loop, which sets the settle runs' length, is a change to the regulator.
- Result with the pads in the benches and the redrawn core: the whole .ci/run on a clean
  clone of commit 54c9a0b, run the same way, took 331 user and 2 system minutes and 44.2
  minutes of wall time. The new pins12 and pins32 benches took 5.8 minutes, and the sat
  benches at the default reltol 18.6 against 28.6 before. settle32 and settle12 still take
  171 minutes, so the budget stays in signoff/pending.
- The same circuits and benches again, on a clean clone of commit 1650e09 (a datasheet
  text change after 54c9a0b), run the same way: 434 user and 2 system minutes and 57.7
  minutes of wall time, with a spec table equal row for row. The benches took 411 minutes
  against 310, 1.33 times as long in all and 1.0 to 2.0 times bench by bench (settle32
  153.7 against 114.4, clock32 37.9 against 28.5), so the machine ran slower; the budget
  stays in signoff/pending.

## Layout: two PCell builds at once

- Figure: the run of 8a51b38 ended in SIGNOFF FAIL for xosc_core. The planted fault
  core_banks_grounded "failed to build": layout/xosc_core.py stopped in the kit's
  sg13g2_pycell_lib with FileNotFoundError on /tmp/bondpad_code_pre.py.
- Cause: the library preprocesses its modules into one fixed file in the temporary folder
  and deletes it after import. The faults check builds its two copies of the core at the
  same time, so one build deleted the other's file.
- Fix: each layout build runs with a temporary folder of its own (TMPDIR in the Makefile).
  Two layout builds started together then both finished.

## Logic: READY below the amplitude window with the full-Q crystal

- Limit: V1 at least 200 mV when READY rises with the full-Q crystal (own row
  ready_amplitude_full_q_32m).
- Figure: 163.1 mV at ss_cold, with AMPOK rising at 158.6 mV against 208.5 mV regulated,
  and 221.4 mV at tt (signoff sim ready32 on a copy of the configuration with the bench
  added, tt and ss_cold only).
- Cause: AMPOK rises at about 0.76 of the regulated amplitude. Near it the full-Q
  envelope moves with a time constant of hundreds of microseconds (120 to 170 us from
  0.79 to 0.97 of the regulated amplitude, from the envelope equation with the
  regulator's curve), so the 256-cycle count (8 us) adds only about 3 percent.
- Attempt 1: MCB 1.0/16 um instead of 1.5/16 um, on copies of the netlists at ss_cold.
  AMPOK then still holds at the regulated point at ss_cold and ss_hot, but from 190.6 mV
  it rose for 4.3 us while the regulator settled, fell again and stayed low to 40 us at
  201.9 mV. The threshold lies between 202 and 209 mV, within 3 percent of the regulated
  point, so a sample or a dip could hold AMPOK low for ever. Not kept.
- Attempt 2 (analysis): a count of 4096 cycles (128 us at 32 MHz, 341 us at 12 MHz) with
  MCB near 1.2 um would let the envelope climb past 200 mV, at about 45 CPU minutes a
  corner for a bench that shows it. Not tried.
- Attempt 3: a count of 4096 cycles with MCB 1.2/16 um, simulated at ss_cold only
  (ngspice on a copy of the ready32 deck of the sign-off run of 8e53097, the extracted
  regulator's MCB narrowed, xosc_ctrl with a 12-bit counter, the full-Q crystal kicked
  at 0.85 of the regulated motional current, 2026-12-25). AMPOK rose at 190.1 mV, 0.90
  of the 210.6 mV regulated there, and READY rose 128.1 us later at 162.3 us with V1 at
  209.8 mV: the row is met at that corner. The envelope climbed from 174 to 198 mV in
  the first 60 us and to 209.7 mV by 160 us. Not adopted: the other corners were not
  run, READY comes 128 us later at 32 MHz and 341 us later at 12 MHz, and a bench that
  shows it runs 160 us of the full-Q crystal with the logic, about 35 CPU minutes a
  corner on this machine, which the sign-off budget cannot hold today.
- Open: the regulated amplitude at ss_cold must rise to about 215 mV (R23), so that a
  threshold near 0.93 of it clears 200 mV with the 256-cycle count, or the budget must
  hold the longer bench of attempt 3. The row stays in signoff/pending.

## Bench: two co-simulated logic blocks in one ngspice run

- Figure: the 32 MHz macro of the old sleep bench ran with its logic dead (d_cosim
  printed "This VVP simulation has already run", with no inputs or outputs); a second
  transient in one deck does the same.
- Cause: d_cosim runs its Icarus simulation once in an ngspice process.
- Fix: the sleep bench ties EN_ANA, RANGE_Q and the gate enable to their sleep levels on
  the analog parts, and every bench with the logic runs one transient.

## Bench: the full-Q clock run's operating point

- Figure: clock12 at ff_cold read duty 54.51 percent, pull 1024.8 ppm and V1 455 mV
  against 238 mV regulated (v1_dev_pct 92.4) in the first whole run with the two-phase
  clock benches (.ci/run on a clean clone of commit 2d3a853).
- Cause: the full-Q run's operating point started from the fast run's last time point.
  Gmin and source stepping failed from there, and the transient fallback left the crystal
  ringing at about twice the regulated amplitude.
- Fix: the crystals' resistors and kicks are parameters, and the second run follows
  alterparam and reset, so its operating point is found afresh as the first one is:
  duty 50.25 percent, 715.8 ppm, v1_dev_pct 2.50 at ff_cold, and 50.31 percent,
  688.5 ppm at tt against 688.3 ppm before (signoff sim clock12 --corner ff_cold, tt).

## Regulator: amplitude margin inside the window

- Aim: every corner and sample of the amplitude rows at least 15 mV inside 200 to 400 mV.
- Figure: 203.1 mV at ss_cold (12 MHz, mismatch sample 6) and 391.6 mV at ff_hot (12 MHz,
  mismatch), 204.7 and 387.0 mV at 32 MHz, with the core and regulator extracted (.ci/run
  on a clean clone of commit 8e53097). The spread is 188.5 mV, so the window leaves 11.5 mV
  in all, under 6 mV at each end once centred.
- Cause: the regulated amplitude follows U_T by (5.49), a factor of 1.62 from -40 to
  105 C, and the passives' corners (rppd in R6, MIM in the attenuator) add about 6 percent
  either way (sat12 at the crossings, doc/crossings.md).
- Attempt 1: attenuator top C4 from 0.55 to 0.53 pF, which lifted the low end by about
  2 percent (see the centring note above).
- Attempt 2 (analysis): no centring reaches 15 mV at both ends while the spread exceeds
  170 mV. That needs a reference for the loop that does not follow U_T, a change to the
  regulator's architecture that the design review has not seen.
- Attempt 3, R6 of a resistor with a steep temperature coefficient: rsil (+3100 ppm/K,
  against +170 for rppd), four units of 570 um at 0.5 um (30.7 kohm at 27 C against
  31.7 kohm, so I0start is 3 percent higher at tt), so that I0start falls with
  temperature against U_T and the regulated point moves down the regulator's curve when
  hot. sat12 and sat32 on the schematic, no mismatch (signoff sim on copies of the
  netlists into build/, all five corners, 2026-12-25):

  | Corner | sat12 today | sat12, R6 rsil | sat32 today | sat32, R6 rsil | rn32 today | rn32, R6 rsil |
  |---|---|---|---|---|---|---|
  | tt | 280.8 | 282.6 | 280.4 | 290.4 | 10.27 | 10.42 |
  | ss_cold | 203.8 | 220.3 | 216.1 | 224.2 | 9.41 | 10.50 |
  | ss_hot | 327.4 | 306.3 | 340.6 | 321.9 | 8.46 | 7.67 |
  | ff_cold | 236.9 | 252.5 | 236.3 | 249.8 | 11.46 | 12.57 |
  | ff_hot | 388.8 | 379.0 | 382.7 | 374.2 | 10.93 | 10.38 |

  Amplitudes in mV. The spread falls from 185.0 to 158.7 mV at 12 MHz and from 166.6 to
  150.0 mV at 32 MHz, and every corner lies at least 20 mV inside the window before
  mismatch; rn at its worst corner (ss_hot) falls from 9.79 to 8.53 (12 MHz) and from
  8.46 to 7.67 (32 MHz). With R6 and its replica R6R both in rsil the spread at 12 MHz
  was 164.3 mV against 184.3 today (tt, ss_cold and ff_hot only, both with sat12 at a
  50th of a period). Not adopted yet: R6 becomes 2356 um of 0.5 um rsil
  for 31.7 kohm at 27 C (from an operating point of both resistors at tt), and the
  kit's rsil PCell draws straight stripes only, with no bends, so the layout needs about
  80 stripes of 30 um in series, each with its contacts, and the schematic the same
  units; R6 and R6R are then no longer one material, so AMPOK's ratio gains a
  temperature slope to be reviewed; the benches' copies of R6 (rn12, rn32, regramp) change with it; and the design review has not seen
  it. It is the next step for this row.
- Open, listed in signoff/pending as amp_margin.

## Bench: ready32 at the fast corners

- Figure: in the sign-off run of commit 8e53097, ready32 read 182.7 mV at ff_cold and no
  figure at ff_hot, where READY was taken as rising 1.6 ns into the run, before the
  envelope's first cycle. ss_cold read 163.3 mV, ss_hot 262.8 mV and tt 221.8 mV.
- Cause: at ff_cold AMPOK rose at 171.6 mV, as at ss_cold (R19). At ff_hot READY was 0 V
  at the operating point and then read VDD/2, the bridge's level for an unknown, from
  2 ns until it rose at 9.35 us; the post script took the step to VDD/2 as the edge.
  The kick there lies above the AMPOK threshold, so AMPOK rose before the first cycle.
- Fix: post.ready and post.wake time READY where it reaches 0.8 VDD after having been
  below 0.2 VDD (measure.rising_edges), and ready prints ampok_before_first_cycle in
  place of a threshold reading when AMPOK rises before the first whole cycle. On that
  run's waveform ff_hot reads 281.9 mV at READY (tests in tests/test_post.py and
  tests/test_measure.py); the other corners read as before.
- The unknown READY at ff_hot is the gate enable's flop: its clear from AMPOK is an
  asynchronous edge in the RTL, and Icarus starts AMPOK low with no edge, so the flop
  stays unknown until its first clock. A flop with an asynchronous clear, as synthesis
  maps this one, is held clear by the level while AMPOK is low at the operating point;
  that has not been simulated at gate level. The logic bench's reset test showed the
  same unknown with AMPOK high before the first clock; the flops now clear while STARTED
  is low as well (see the control logic note above), and ready32 at ff_hot then read
  READY at 0 V from the operating point until it rose at 9.35 us, with V1 281.8 mV
  (signoff sim signoff/xosc.toml ready32 --corner ff_hot, 2026-12-25).
- R19 stays open, listed under the row ready_amplitude_full_q_32m.

## Model: no figure for a core that regulates below the regulator's first step

- Figure: with the mirror's 12 MHz bank entered a tenth as wide (a trial of the planted
  model fault), the model bench stopped with no figure at all (signoff sim model at tt on
  a patched copy), so a slip that slows the full-Q start-up could not be shown by the
  start-up row.
- Cause: the model looked for the regulated amplitude only between the regulator's first
  step (50 mV) and its last. With that bank the core regulates at 44.3 mV at ss_cold
  (the fixed model on the same copy), and well above that it cannot sustain the
  amplitude anywhere in its bias sweep, which raised an error inside the search. The regulated amplitude then fell below AMPOK's threshold,
  and the model stopped there as well, before it printed the start-up time.
- Fix: the search starts at zero amplitude, where the regulator gives its start current;
  an amplitude that the core cannot sustain at the top of its sweep counts as one where
  the regulator gives less than the core needs (the bench checks that the sweep reaches
  above the start current); and where AMPOK's threshold lies above the regulated
  amplitude the model says that READY never rises and leaves out the READY figures. The
  design's own figures are unchanged (signoff sim model --corner tt), and pytest has
  cases for each of the three.
- With M2A entered at L = 20 um (tests/faults/mirror_bank_long.patch) the model reads
  tstart12_ms of 6.30 at tt, 9.16 at ss_cold, 13.77 at ss_hot, 3.99 at ff_cold and 4.56
  at ff_hot against 3 ms, with the start-up |R_n| at 1.31 to 2.20 R_m and the regulated
  amplitude at 47 to 125 mV (signoff sim model at the five corners on a patched copy,
  2026-12-25). The same runs read the model 13 to 46 percent above the transistors'
  amplitude: at such low amplitudes the regulator's curve is nearly flat and meets the
  core's at a shallow angle, so an I0 difference of a few percent moves the crossing by
  tens of millivolts. At the design's regulated amplitudes the model stays within 1.6 to
  4.7 percent (sign-off run of b30b48a), and that run's faults check read the same
  start-up times on its own patched copy.

## Core: XI below VSS with the pad's diodes in place

- Failure: with the kit's pad protection on the pins (diodevss_2kv and diodevdd_2kv in the
  package model), sat12 at ff_hot read m1_margin_mv -116.8 against the 100 mV of
  sat_m1_12m, where the benches with 0.4 pF alone had read +139.5 (signoff sim sat12 at
  ff_hot on the drawn core of b30b48a). XI reached -0.34 to -0.51 V over the cycle, the
  diode to ground carried the XI troughs, and XO's DC fell from 506 to 261 mV.
- Cause: M1's gate was the pin. With the average drain current held at I0, the gate DC of
  a grounded-source stage falls by about V1 as the amplitude grows, so at 390 mV the gate
  swings from about +0.25 to -0.55 V whatever V_G0 is set to. A higher V_G0 or a larger
  gate bias current moves this by tens of millivolts, where the diodes need the trough
  above about -0.3 V.
- Fix: M1's gate is an internal net XG, coupled to XI by CC (14 MIM units, 5.3 pF) and
  biased as before by M3A, M3B and M8. XI is held at the drain DC by a long transmission
  pair (M4A, M4B) with no DC current. The gate still falls below VSS when hot, but only
  the junctions of M8 and M3 see it, and XI swings about the drain DC. In sat12 at
  ff_hot (schematic core, signoff sim) M1's margin is 302 mV, XI and XO stay between
  323 mV and VDD - 226 mV, and the pads' diodes carry 0.19 percent of I0/200. M1's gate
  sees 97.7 percent of the XI amplitude.
- A first cut held XI with one PMOS of 0.3/4 um, gate on VSS. At ss_cold the drain DC at
  zero amplitude is 0.43 V, below that PMOS's threshold, so it carried 0.18 nA and left XI
  0.29 V below XO (op of sat12 at ss_cold). The NMOS half, gated by EN, closes that gap.
- M11 first tied the open plate N1 to XO through 15 kohm. N1 couples to XI through C1B, so
  that put about 67 uS across the crystal: sat32 at ff_hot regulated at 282 mV with
  I0 90.6 uA instead of 42 uA. M11 now ties N1 to XI, which carries the same DC.

## Core: M3B's oxide and the open plates

- Failure: in the 12 MHz range M3B was off with its gate at RQB = VDD (1.32 V at ff_hot)
  while its drain on the gate net swung to -0.58 V, so |V_GD| reached 1.90 V against the
  1.6 V that the project allows sg13_lv devices. In the 32 MHz range at ff_hot the open
  plate N2 swung 0.003 to 0.394 V about a drain DC of 0.652 V, and N1 fell to -63 mV.
- Cause: RQB is a rail, not the level of M3B's source. The pull-ups M11 and M13 (0.15/10
  um) were about 10 Mohm, and the off leakage of M10 and M12 (0.14 and 0.29 uA at
  ff_hot, op of a 40 um and an 80 um device at V_DS = 0.7 V) pulled the plates to VSS.
- Fix: M5A and M5B drive M3B's gate GB to VSS at 32 MHz and to XO at 12 MHz, where M3B
  is off with V_GS = 0. M11 and M13 are 1/0.5 um, about 15 kohm at ff_hot. In sat12 and
  sat32 at ff_hot and ss_cold (schematic core) the largest |V_GS|, |V_GD| and |V_DS| of
  the devices on XI, XG, XO and the plates, and of M2, are 1320, 1387 and 1387 mV.

## Core: a mode at the package resonance

- Failure: no bench looked above f0. The pins32 bench (impedance of the pins from 2 f0 to
  10 GHz at full start-up bias, poles fitted at every peak of |Z|, and a 10 fC kick) read a
  growing mode at 2.62 GHz on the old core with bare pads at ff_cold, +0.41 per us. With
  the AC-coupled gate and no series loss the mode at 2.5 to 2.6 GHz decayed with the
  specification's C0 of 2 pF (-9.5 per us at ff_cold), but grew from C0 = 4 pF at ff_cold
  (+4.9 per us) and 5 pF at ff_hot (+2.1 per us). All on the schematic core.
- Cause: the bond wires resonate with the pins' capacitance, and at that frequency the
  gate branch of M1 (CC in series with about 0.12 pF of gate) still carries gain with
  little loss, so the stage can give back more than the package loses.
- Fix: RS, an rppd of 481 ohm at tt, in series with CC. Near 2.5 GHz it is close to the
  gate branch's reactance, where the damping is largest (250 ohm gave -64 per us at
  ff_cold, 480 ohm -99, 1 kohm -103, 2 kohm -87, schematic core), and at f0 it delays the
  gate by under a degree. On the drawn core every mode decays at every corner from C0 0.5
  to 7 pF, by -103 per us or faster at 32 MHz, and rn32 reads 8.05 to 11.0 (sign-off run
  of 6ac82c6).

## Layout: the finger merge dropped the fringe

- Failure: merge_fingers.py merged separately drawn units into one device with ng = N.
  M6's gate read 81.3 fF against 89.3 fF in the unmerged extraction, the attenuator G6/XI
  0.3865 against 0.3833 at tt, and the XO to XI feedback capacitance of the core 0.9 fF
  against 14.7 fF.
- Cause: the kit sets the outer fringe cfrw to a value over ng, so an instance carries the
  fringe of one finger whatever its ng, where the extraction's N one-finger devices carry
  N. MIM units merged with m = N share one mismatch draw that m does not scale.
- A first fix kept the units apart. It reproduced the capacitance but raised the
  regulator's device count from 57 to 305 and the reg bench's CPU time 4.4 times.
- Fix: fingers still merge into one device with ng, and the fringe of the N - 1 removed
  fingers comes back as two plain capacitors (bias-independent in PSP). MIM units merge
  into one MIM of equal area and perimeter, whose area deviation the kit scales as for N
  units. Merged and unmerged regulators agree to six digits on both figures, with the old
  device count (pytest cases on both cells).

## Bench: operating points with XI behind long devices

- Failure: with the new core the first whole run (.ci/run on a clean clone of 8c744ed) gave
  clock12 no operating point at ff_cold in its full-Q phase ("Transient op failed,
  timestep too small"), so duty_12m, clock_12m and clock_amp_12m had no value; sat12 at
  ss_cold reached its operating point only through ngspice's transient fallback, which
  left XO at 0.48 V against 0.72 V in the DC solution and M1's margin at 140 mV where the
  settled run reads 385 mV.
- Cause: XI and XG now hang on the long devices M4A, M4B and M3A, M3B, whose conductance
  near zero V_DS is tiny at the cold corners, so gmin and source stepping lose them; in
  sat12 the tolerance of 1e-4 was too tight for gmin stepping to finish.
- Fix: the clock decks set XI, XO and XG as nodesets (0.6, 0.6, 0.2 V), and the sat decks
  run at the default reltol of 1e-3. clock12 at ff_cold then converges by source stepping
  and reads 713 ppm and 50.29 percent; sat12 and sat32 find every corner's operating point
  by gmin stepping, and sat12 at tt reads 282.57 mV against 282.54 mV at 1e-4 (signoff sim
  sat12 and sat32 at the five corners).

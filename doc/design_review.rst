Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. They worked concrete cases by hand with the equations of Vittoz, *Low-Power
Crystal and MEMS Oscillators*, and reported faults with their failing cases. A second
reading of the plan and the specification added R18. The plan carries every fix. The last
column names the bench or test that covers each finding; rows marked *to come* name work
that is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With C1 = C2 and a symmetric pseudo-resistor, V_D0 = V_G0 sits about 150 mV below
       the threshold of a long M1, so M1 enters triode at every drain trough and triode
       losses set the amplitude.
     - Serious
     - C2 = 2 C1 at the same C_s, a drain-over-gate DC shift of 0.25 to 0.3 V, M1's length
       chosen for its threshold.
     - sat12, sat32 (own rows sat_m1_*, sat_m2_*), every corner
   * - R2
     - R4 ties M6's drain DC to its gate DC, so V_DS6 is about 50 mV at tt and nothing at
       ff_hot; the regulated amplitude then follows the threshold.
     - Serious
     - Cascodes hold V_DS of M6 and M8 at 150 mV or more; IC6start at most 0.15.
     - reg bench (own rows reg_vds6, reg_curve), five corners
   * - R3
     - At ss_hot the negative resistance at 32 MHz sits near 5 R_m, since gm/I_D falls,
       cap_wcs raises C1 and C2, and the bias loads draw start-up current.
     - Serious
     - Size the start-up G_m at ss_hot (1.6 mS at 32 MHz) with the loads at start-up bias.
     - rn12, rn32 at five corners on the schematic; on the extracted core *to come*
   * - R4
     - U_T alone spends a factor of 1.62 of the window's 2.0; passives and mobility move
       I0/I0start by about 17 percent more.
     - Serious
     - K_i per range for equal I0/I0start, an all-MIM attenuator, a large common-centroid
       sensing pair, centring from the model's intersection.
     - settle12, settle32 (amp rows), amp mismatch rows; model intersection *to come*
   * - R5
     - A 256-cycle count ends at a few mV of amplitude with the full-Q crystal, so CLK
       would be released thousands of cycles before the amplitude is good.
     - Serious
     - AMPOK from the regulator holds the ready counter in reset.
     - wake32 (v1_ready_mv, own row); model V1 at READY and a full-Q wake run *to come*
   * - R6
     - Powered up with EN high, the counter and range latch start unknown; a dead crystal
       with READY high never finishes the shutdown; EN near the READY edge opens the gate
       on a dying clock.
     - Serious
     - Asynchronous clear from en_ana or AMPOK low, en_ana = EN or a hold that AMPOK
       clears, clk_raw held low in sleep.
     - start32 with EN high from time zero (own row start_range_32m); Icarus cases in the
       logic bench *to come*
   * - R7
     - A model linearized at the regulated point makes start-up two to three times too slow.
     - Serious
     - Integrate dV1/dt = V1 (abs(R_n) - R_m) / (2 L_m) with R_n from the rn bench.
     - model bench *to come*
   * - R8
     - The trapezoidal rule lowers an LC's frequency by (omega h)^2/12, and Gear damps the
       crystal to a Q near 8000, so the clock rows read the integrator.
     - Serious
     - Trapezoidal rule in the full-Q benches, never Gear. We measured 37 ppm low at 300
       points a cycle, so the benches step at 500 points a cycle (13 ppm).
     - tests/test_crystal.py (each crystal rings within 20 ppm); clock32 at 150, 300 and
       600 points a cycle in doc/failures.md
   * - R9
     - A 1 ms supply ramp on the whole macro leaves 0.3 ms of 32 MHz oscillation to
       integrate and breaks the CI budget.
     - Serious
     - The 1 ms ramp runs on regulator, mirror and core without a crystal; the start
       benches use a 1 us ramp.
     - regramp (own row regramp_start); CPU per bench in the README
   * - R10
     - Starved on one side, the extractor trips near V_GS,n and the duty reads about 28
       percent.
     - Minor
     - Starve both sides; trip point at VDD/2 within 40 mV.
     - clock12, clock32 (duty rows); extractor bench clkext
   * - R11
     - Short-channel thresholds sum to about 1.18 V at -40 C, above 1.08 V.
     - Minor
     - Long-channel inverter devices.
     - clkext bench at ss_cold and 1.08 V
   * - R12
     - A start row that reads one sample passes a relaxation cycle sampled at a peak.
     - Minor
     - v1_mv is the envelope minimum over the last half of the run.
     - start12, start32 (start rows)
   * - R13
     - With ICLK off the extractor output drifts to mid-rail and the clock gate and flops
       draw crowbar current in sleep.
     - Minor
     - Hold clk_raw low with en_ana.
     - wake32 (i_sleep_na from the transient, own row)
   * - R14
     - The zero-current state of the regulator is a DC solution that the rn bench can find.
     - Minor
     - .nodeset at the operating VBP; the bench fails when I0 is below
       0.8 K_i U_T ln(K_w) / R6.
     - rn12, rn32
   * - R15
     - A 10 uV start cannot be timed in transistors, since the bias transient alone excites
       a few mV in the fast crystal.
     - Minor
     - Only the model times the start from 10 uV.
     - model bench *to come*
   * - R16
     - The whole macro costs about 0.8 ms of CPU per time point, not 0.5 ms.
     - Minor
     - Budget 190 CPU minutes; keep short benches for faults. The first full runs took
       about 490 CPU minutes, three quarters of it in the 46 settle runs with mismatch, at
       about 2.6 ms of CPU per time point (278 thousand points in 12 minutes for settle32).
       ngspice holds trtol at 1 beside the d_cosim logic, which may account for part of
       it; the budget is listed as open.
     - CPU per bench from the sign-off run's files, in the README
   * - R17
     - The regulated I0 at 12 MHz is 19 to 25 uA once losses are counted, not 15 uA.
     - Minor
     - The budget carries the lossy figures.
     - settle12 prints idd_ua
   * - R18
     - With EN tied high from power-up, en_ana is high from the start and a range latch
       that is transparent only while en_ana is low keeps its random state, so a 32 MHz
       crystal can run on the 12 MHz capacitors (about 2.5 R_m).
     - Serious
     - range_q is transparent while en_ana or AMPOK is low (AMPOK is low at power-up), and
       RANGE must be stable while EN is high.
     - start12 and start32 power up with EN tied high (own rows start_range_12m,
       start_range_32m); logic bench case *to come*

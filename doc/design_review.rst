Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and
the plan. They worked concrete cases by hand with the equations of Vittoz, *Low-Power
Crystal and MEMS Oscillators*, and reported faults with their failing cases. A second
reading of the plan and the specification added R18, a review of the first full
sign-off run added R19 to R25, and a reading of the drawn core and regulator with the pins
loaded as a pad and package load them added R26 to R30. The plan carries every fix. The last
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
     - settle12, settle32 (amp rows), amp mismatch rows; the model bench prints its
       intersection at every corner (v1_model12_mv, v1_model32_mv)
   * - R5
     - A 256-cycle count ends at a few mV of amplitude with the full-Q crystal, so CLK
       would be released thousands of cycles before the amplitude is good.
     - Serious
     - AMPOK from the regulator holds the ready counter in reset.
     - wake32 (v1_ready_mv, own row); the model bench prints V1 at READY with the full-Q
       crystal at every corner (v1_ready12_mv, v1_ready32_mv); a full-Q wake run *to come*
   * - R6
     - Powered up with EN high, the counter and range latch start unknown; a dead crystal
       with READY high never finishes the shutdown; EN near the READY edge opens the gate
       on a dying clock.
     - Serious
     - Asynchronous clear from en_ana or AMPOK low, en_ana = EN or a hold that AMPOK
       clears, clk_raw held low in sleep. The gate flops clear while STARTED is low as
       well, since AMPOK can read high before the first cycle (ff_hot).
     - start32 with EN high from time zero (own row start_range_32m); ctrl_bench (own
       rows logic_bench, logic_reset): power-up with EN high in either range, sleep
       during the count, EN falling at 32 offsets around READY's edge, AMPOK high before
       the first clock, and every CLK pulse whole
   * - R7
     - A model linearized at the regulated point makes start-up two to three times too slow.
     - Serious
     - Integrate dV1/dt = V1 (abs(R_n) - R_m) / (2 L_m) with R_n from the rn bench.
     - model bench (rows tstart_12m, tstart_32m); tests/test_model.py checks the growth
       rate of a constant R_n; the growth between 20 and 100 mV in start12 and start32
       against the model *to come*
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
     - model bench (rows tstart_12m, tstart_32m)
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
     - range_q is transparent while en_ana is low or the regulator's replica has not yet
       started (SUR, low at power-up; AMPOK before R22), and RANGE must be stable while EN
       is high.
     - start12 and start32 power up with EN tied high (own rows start_range_12m,
       start_range_32m); ctrl_bench powers up with EN high in both ranges
   * - R19
     - READY before the amplitude is good. At ss_cold AMPOK rose at 162.7 mV on XI against
       about 206 mV regulated (reg bench). With the full-Q crystal the envelope near
       regulation moves over hundreds of microseconds, and 256 cycles last 8 us at 32 MHz,
       so READY came near the AMPOK threshold. wake32 hides this with the fast crystal.
     - Serious
     - Open. A comparator threshold high enough (MCB near 1.0 um) sits within 3 percent
       of the regulated point at ss_cold, where AMPOK could then stay low for ever. The
       regulated amplitude at ss_cold must rise first (R23), then MCB goes near 1.1 to
       1.2 um. A 4096-cycle count with MCB 1.2 um read 209.8 mV at READY at ss_cold,
       but delays READY by 128 us and needs a bench the budget cannot hold yet.
     - ready32, full-Q crystal kicked just below the threshold (own row
       ready_amplitude_full_q_32m, in signoff/pending)
   * - R20
     - rn12, rn32, sat12, sat32, reg and regramp read device parameters by instance name,
       which an extracted, renumbered netlist does not have, so their figures were void
       once a layout key was set (rn32 printed rn_ratio with its guard empty).
     - Serious
     - No bench reads a device of a drawn cell. I0 is read through a 0 V source between the
       mirror and the core, R6 from a copy of its four rppd units at the corner, and the
       saturation margins and V_DS6 from copies of M1, M2 and M6 placed in the bench, whose
       terminals follow the real nets through controlled sources (the copies read the
       schematic's own devices exactly at tt). Each guard prints a figure of its own.
     - own rows rn_guard_12m, rn_guard_32m, sat_search_12m, sat_search_32m,
       reg_start_current; tests/test_bench_sizes.py keeps the copies equal to the
       schematics
   * - R21
     - clock12 and clock32 started every corner at the motional current of tt. At ff_cold
       the 12 MHz run read its duty while V1 fell from 278 to 273 mV against 238 mV
       regulated there, with the bias throttled.
     - Moderate
     - Each clock bench first runs the fast crystal to the corner's regulated motional
       current, then starts the full-Q crystal at that current, and prints V1 over the
       measured window against the regulated V1.
     - own rows clock_amp_12m, clock_amp_32m (clock12.v1_dev_pct, clock32.v1_dev_pct,
       at most 5 percent)
   * - R22
     - The range latch was transparent whenever AMPOK was low, so an AMPOK dip while
       running let range_q follow the pin and dropped READY for 256 cycles or more.
     - Moderate
     - The latch holds from the first AMPOK after enable until en_ana falls, and only
       once the regulator's replica runs (SUR, high once the replica's start-up detector
       releases, pulled to VDD in sleep). It is still open from power-up until the
       replica runs, which keeps R18's fix.
     - start12, start32 (range rows), wake32; ctrl_bench dips AMPOK while running with
       the pin changed (row logic_bench), and the planted fault of a latch opened by
       AMPOK fails that row
   * - R23
     - The amplitude window is used to its edges: about 205 mV at ss_cold and 390 mV at
       ff_hot with mismatch. The passives' corner moves the amplitude by 27 to 47 mV on top
       of its PTAT spread of 1.62 from -40 to 105 C.
     - Moderate
     - Open. The attenuator top C4 went from 0.55 to 0.53 pF, which centres the amplitude
       by 2 percent. The 15 mV margin at both ends is not reached, since the amplitude
       follows U_T by (5.49) and the passives add about 6 percent either way. A trial on
       the schematic with R6 in rsil (+3100 ppm/K), so that I0start falls as the
       temperature rises, cut sat12's spread from 185 to 159 mV and sat32's from 167 to
       150 mV, every corner 20 mV inside the window before mismatch; it needs R6 redrawn
       and AMPOK's replica ratio reviewed before it is adopted (doc/failures.md).
     - amp and amp mismatch rows; `make mismatch` (30 samples at tt, doc/mismatch.md)
   * - R24
     - In the 32 MHz range the open bottom plates of C1B and C2B sat at VDD through weak
       PMOS and followed the pins, so M10 and M12 saw about 1.7 V from drain to gate at
       ff_hot, above the 1.6 V that the kit allows sg13_lv devices.
     - Moderate
     - M11 and M13 hold the open bottom plates at the drain DC, so they swing about V_D0
       inside the rails. The sleep current is taken in both ranges at 27 and 105 C.
     - sleep bench at 27 and 105 C in both ranges (own rows sleep_current_12m,
       sleep_current_32m, sleep_current_hot_12m, sleep_current_hot_32m)
   * - R25
     - xosc_core.sch, xosc_mirror.sch and xosc_reg.sch were typed out by Python writers
       with a parameter override, although these blocks are not regular.
     - Minor
     - The schematics are the sources, edited in xschem with the reason for each size
       beside its device, and the writers are removed.
     - make netlist
   * - R26
     - M1's gate was the pin XI, and the replica M8 on it rectified the gate's DC downwards as
       the amplitude grew: at ff_hot XI swung to -0.54 V. With the kit's pad diodes in the
       benches, sat12 at ff_hot read M1's margin as -116.8 mV, the diode to VSS carrying
       the troughs.
     - Serious
     - Every bench's package carries diodevss_2kv and diodevdd_2kv beside the pad's 0.4 pF.
       M1's gate is an internal net XG behind CC (14 MIM units) with its bias network, and
       a long transmission pair holds XI at the drain DC. The diodes carry at most 0.27
       percent of I0/200 and the pins stay above 268 mV (sat32 at ss_hot and ff_hot, sign-off
       run of 6ac82c6).
     - sat12, sat32 every corner (own rows pad_share_*, pin_low_*, pin_high_*); settle12,
       settle32 with mismatch (own rows pad_current_*_mismatch); doc/failures.md
   * - R27
     - In the 12 MHz range M3B was off with its gate at VDD while its drain swung to
       -0.58 V (1.90 V across the oxide), and the open plates N1 and N2 were pulled towards
       VSS by the off leakage of M10 and M12.
     - Serious
     - M5A and M5B put M3B's gate at XO when it is off. M11 and M13 are 1/0.5 um and tie
       the open plates to XI and XO, which carry the same DC. The largest terminal voltage
       of the devices on XI, XG, XO and the plates is 1382 mV (sat12 at ff_hot, sign-off run
       of 6ac82c6).
     - sat12, sat32 every corner (own rows vgs_max_*, vgd_max_*, vds_max_*, 1.6 V)
   * - R28
     - No bench looked above f0. With the old core and bare pads a mode near 2.6 GHz grew
       at ff_cold in the 32 MHz range, and with the AC-coupled gate one still grew there for
       C0 of 4 pF and more.
     - Serious
     - RS (rppd, 481 ohm at tt) in series with CC damps the package resonance and costs
       under a degree of gate phase at f0. Every mode decays at every corner from C0 0.5 to
       7 pF in both ranges, and rn_32m reads 8.05 at ss_hot (sign-off run of 6ac82c6); on the
       schematic core RS moved rn_ratio by under 1.1 percent.
     - pins12, pins32 every corner, extracted core (own rows pins_growth_*, pins_kick_*,
       pins_poles_*, pins_guard_*); datasheet C0 table from doc/esr_table.py
   * - R29
     - The planted core fault core_banks_grounded failed rn_32m_core at ss_hot alone, by
       7 percent, so any later gain there would let it pass.
     - Moderate
     - The fault is judged by an own row on the load capacitance between the pins in the
       32 MHz range, 2.3 to 3.5 pF, which the 12 MHz banks move by about 1.7 pF at every
       corner.
     - signoff/xosc_core.toml, own row cl_32m_core; faults check
   * - R30
     - merge_fingers.py merged units and fingers into one device with ng=N, which keeps one
       finger's outer fringe (the kit's cfrw scales with 1/ng): M6's gate read 8 fF low and
       the attenuator 0.83 percent high.
     - Moderate
     - The merge adds the fringe of the N-1 removed fingers as plain capacitors (it is
       bias-independent in PSP), and MIM units merge into one MIM of equal area and
       perimeter, whose mismatch then scales as N separate units do. Merged and unmerged
       regulators agree on both figures to six digits at tt.
     - tests/test_merge_fingers.py (ngspice cases on the attenuator, M6's gate, and the
       core's input and feedback capacitance)

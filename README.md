# xosc

xosc is a Pierce crystal oscillator hard macro on IHP SG13G2 for a microcontroller that
sleeps often. It drives an external crystal between XI and XO in one of two pin-selected
ranges, 12 MHz and 32 MHz, from 1.08 to 1.32 V on sg13_lv devices over -40 to 105 C. A
Vittoz amplitude regulator starts the core at full bias, so the macro restarts quickly,
and cuts the bias as the oscillation builds, so it settles to a low regulated current. An
AC-coupled self-biased inverter extracts the clock, and a small control block releases it
through the kit's clock gate once the amplitude is good.

```
            +-------------+  VBP   +---------------+  ICLK  +---------------+
  XI --+--->|  xosc_reg   |------->|  xosc_mirror  |------->|  xosc_clkext  |<--- XI
       |    | Vittoz loop |        | M2: I0 to XO  |        | AC-coupled    |
       |    +-------------+        +-------+-------+        | inverter      |
       |       |  AMPOK                    | I0             +-------+-------+
       |       |                           v                        | clk_raw
       |       |                 +-------------------+        +-----+-----+   +-------+
       +-------|---------------->|     xosc_core     |        | xosc_ctrl |-->| lgcp  |--> CLK
  XO <---------|-----------------| M1, pseudo-R, M8, |        | (RTL)     |   | gate  |
               |                 | RS, CC, C1, C2    |        +-----------+   +-------+
               |                 +-------------------+          ^   |  |
               +------------------------------------------------+   |  +--> READY
                    en_ana, range_q to every block  <---------------+
                                                        EN, RANGE --> xosc_ctrl
```

## Results

Every figure below is from one run: `signoff run signoff/xosc.toml`, called by .ci/run on a
clean clone of commit 1650e09 on 2026-12-26, with an empty HOME and the shared lock beside
it, on eight cores (`/usr/bin/time -v bash .ci/run`); its table equals row for row that of
the run of 54c9a0b, whose circuits and benches it shares. The core and the regulator are
simulated from their extracted layouts (capacitance only, fingers merged with their fringe
kept), and the mirror bank, the extractor, the logic and the kit's cells from their
schematics, so signoff marks each row "on the schematic". Every bench loads the pins with
the kit's pad diodes. That run ended in SIGNOFF OPEN for xosc (71 of 73 spec items passed,
the two missed ones on signoff/pending, both planted faults of the configuration caught)
and SIGNOFF PASS for xosc_core and xosc_reg. Rows not met, and parts not built yet, are in
signoff/pending, which CI prints. The table is that run's spec/table.md; Worst is the
figure nearest its limit over the corners and samples that the row covers.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance at full start-up bias over R_m, 12 MHz range | at least 5 | 9.2754 |  | ss_hot | 9.2754 | 13.721 | met on the schematic |
| Negative resistance at full start-up bias over R_m, 32 MHz range | at least 5 | 8.0529 |  | ss_hot | 8.0529 | 11.018 | met on the schematic |
| Regulated gate amplitude, 12 MHz range | at least 200, at most 400 | 206.65 | mV | ss_cold | 206.65 | 382.94 | met on the schematic |
| Regulated gate amplitude, 32 MHz range | at least 200, at most 400 | 209.56 | mV | ss_cold | 209.56 | 381.07 | met on the schematic |
| Regulated gate amplitude with mismatch, 12 MHz range | at least 200, at most 400 | 200.59 | mV | ss_cold sample 6 | 200.59 | 385.89 | met on the schematic |
| Regulated gate amplitude with mismatch, 32 MHz range | at least 200, at most 400 | 203.51 | mV | ss_cold sample 6 | 203.51 | 383.6 | met on the schematic |
| Envelope deviation from its final value, 12 MHz range | at most 5 | 1.1114 | % | ss_hot | 0.33102 | 1.1114 | met on the schematic |
| Envelope deviation from its final value, 32 MHz range | at most 5 | 3.7468 | % | ss_hot | 1.4126 | 3.7468 | met on the schematic |
| Regulated supply current, 32 MHz range | at most 150 | 53.669 | uA | tt | 53.669 | 53.669 | met on the schematic |
| Regulated supply current, 32 MHz range, stretch | at most 60 | 53.669 | uA | tt | 53.669 | 53.669 | met on the schematic (stretch) |
| Clock duty cycle into one standard-cell buffer, 12 MHz range | at least 45, at most 55 | 50.5 | % | ss_hot | 50.214 | 50.5 | met on the schematic |
| Clock duty cycle into one standard-cell buffer, 32 MHz range | at least 45, at most 55 | 50.525 | % | ff_cold | 49.718 | 50.525 | met on the schematic |
| Clock frequency above the motional frequency, 12 MHz range | at least 0, at most 2000 | 644.31 | ppm | ss_cold | 644.31 | 722.6 | met on the schematic |
| Clock frequency above the motional frequency, 32 MHz range | at least 0, at most 2000 | 443.72 | ppm | ss_cold | 443.72 | 477.51 | met on the schematic |
| Clock edges missing or extra after ready, wake from sleep, 32 MHz range | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gate amplitude after a supply ramp at 1.08 V and -40 C, 12 MHz range | at least 200 | 205.84 | mV | ss_cold temp=-40 vdd=1.08 | 205.84 | 237.29 | met on the schematic |
| Gate amplitude after a supply ramp at 1.08 V and -40 C, 32 MHz range | at least 200 | 207.71 | mV | ss_cold temp=-40 vdd=1.08 | 207.71 | 230.34 | met on the schematic |
| Start-up time, full-Q crystal, 12 MHz range (model) | at most 3 | 0.71657 | ms | ss_hot | 0.45086 | 0.71657 | met on the schematic |
| Start-up time, full-Q crystal, 32 MHz range (model) | at most 2 | 0.44459 | ms | ss_hot | 0.30568 | 0.44459 | met on the schematic |
| Model against transistors, regulated amplitude, 12 MHz range | at most 10 | 3.1279 | % | ss_hot | 0.97477 | 3.1279 | met on the schematic |
| Model against transistors, regulated amplitude, 32 MHz range | at most 10 | 2.9752 | % | ss_hot | 1.0974 | 2.9752 | met on the schematic |
| Supply-induced pulling across 1.08 to 1.32 V, stretch | at most 2 | 0.50624 | ppm | ff_cold | 0.21252 | 0.50624 | met on the schematic (stretch) |
| Control logic, self-checking bench failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Control logic, unknown outputs after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Control logic, routing violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| Control logic, worst setup slack at the slow and fast corners | at least 0 | 5.1086 | ns | tt | 5.1086 | 5.1086 | met |
| Control logic, worst hold slack at the slow and fast corners | at least 0 | 0.1294 | ns | tt | 0.1294 | 0.1294 | met |
| M1 V_DS - V_DSAT over a cycle at the regulated amplitude, 12 MHz range | at least 100 | 302.71 | mV | ff_hot | 302.71 | 412.22 | met on the schematic |
| M2 V_SD - V_DSAT over a cycle at the regulated amplitude, 12 MHz range | at least 50 | 78.792 | mV | ss_hot | 78.792 | 449.39 | met on the schematic |
| M1 V_DS - V_DSAT over a cycle at the regulated amplitude, 32 MHz range | at least 100 | 307.22 | mV | ff_hot | 307.22 | 400.56 | met on the schematic |
| M2 V_SD - V_DSAT over a cycle at the regulated amplitude, 32 MHz range | at least 50 | 79.031 | mV | ss_hot | 79.031 | 459.44 | met on the schematic |
| Minimum V_DS of the sensing transistor M6 over the cycle, in U_T | at least 5 | 6.7994 |  | ss_cold | 6.7994 | 11.164 | met |
| Regulator I0(V1) against the weak-inversion curve of the regulator | at most 5 | 17.817 | % | ff_hot | 4.5807 | 17.817 | missed |
| I0 after a 1 ms supply ramp with no crystal, over I0start from the regulator's design values | at least 0.8 | 0.96803 |  | ss_hot | 0.96803 | 1.1014 | met on the schematic |
| Gate amplitude over the clock window against the corner's regulated amplitude, 12 MHz range | at most 5 | 2.2552 | % | ff_cold | 1.8622 | 2.2552 | met on the schematic |
| Gate amplitude over the clock window against the corner's regulated amplitude, 32 MHz range | at most 5 | 2.7245 | % | ff_cold | 2.1764 | 2.7245 | met on the schematic |
| I0 at the rn operating point over I0start from R6 and U_T, 12 MHz range (the wrong range reads 1.9) | at least 0.9, at most 1.15 | 1.1018 |  | ff_cold | 0.97197 | 1.1018 | met on the schematic |
| I0 at the rn operating point over I0start from R6 and U_T, 32 MHz range (the wrong range reads 0.52) | at least 0.9, at most 1.15 | 1.1014 |  | ff_cold | 0.96801 | 1.1014 | met on the schematic |
| Power balance of the steady-amplitude search, in R_m, 12 MHz range | at most 0.1 | 0.036002 |  | ss_cold | 0.0030443 | 0.036002 | met on the schematic |
| Power balance of the steady-amplitude search, in R_m, 32 MHz range | at most 0.1 | 0.090823 |  | ss_hot | 0.012016 | 0.090823 | met on the schematic |
| DC current of the pads' protection diodes on XI and XO, the larger, against the gate's bias I0/200, at the regulated amplitude, 12 MHz range | at most 5 | 0.093204 | % | ff_cold | 0.012661 | 0.093204 | met on the schematic |
| Lowest voltage on XI and XO over a cycle at the regulated amplitude, 12 MHz range | at least 0 | 322.17 | mV | ff_hot | 322.17 | 428.45 | met on the schematic |
| VDD less the highest voltage on XI and XO over a cycle at the regulated amplitude, 12 MHz range | at least 0 | 73.641 | mV | ss_hot | 73.641 | 417.37 | met on the schematic |
| Largest gate to source voltage of the devices on XI, XG, XO and the bank plates, and of M2, over a cycle at the regulated amplitude, 12 MHz range (sg13_lv limit) | at most 1600 | 1320 | mV | ff_cold | 1080 | 1320 | met on the schematic |
| Largest gate to drain voltage of the devices on XI, XG, XO and the bank plates, and of M2, over a cycle at the regulated amplitude, 12 MHz range (sg13_lv limit) | at most 1600 | 1381.6 | mV | ff_hot | 1080.9 | 1381.6 | met on the schematic |
| Largest drain to source voltage of the devices on XI, XG, XO and the bank plates, and of M2, over a cycle at the regulated amplitude, 12 MHz range (sg13_lv limit) | at most 1600 | 1381.6 | mV | ff_hot | 817.51 | 1381.6 | met on the schematic |
| DC current of the pads' protection diodes at the settled amplitude, the larger pin; 3.5 nA is 5 percent of the smallest gate bias, I0/200 at 14.9 uA, 12 MHz range | at most 3.5 | 0.075975 | nA | ss_cold sample 6 | 0.006262 | 0.075975 | met on the schematic |
| DC current of the pads' protection diodes on XI and XO, the larger, against the gate's bias I0/200, at the regulated amplitude, 32 MHz range | at most 5 | 0.26508 | % | ss_hot | 0.14464 | 0.26508 | met on the schematic |
| Lowest voltage on XI and XO over a cycle at the regulated amplitude, 32 MHz range | at least 0 | 268.05 | mV | ff_hot | 268.05 | 422.76 | met on the schematic |
| VDD less the highest voltage on XI and XO over a cycle at the regulated amplitude, 32 MHz range | at least 0 | 53.092 | mV | ss_hot | 53.092 | 416.91 | met on the schematic |
| Largest gate to source voltage of the devices on XI, XG, XO and the bank plates, and of M2, over a cycle at the regulated amplitude, 32 MHz range (sg13_lv limit) | at most 1600 | 1320 | mV | ff_cold | 1080 | 1320 | met on the schematic |
| Largest gate to drain voltage of the devices on XI, XG, XO and the bank plates, and of M2, over a cycle at the regulated amplitude, 32 MHz range (sg13_lv limit) | at most 1600 | 1347 | mV | ff_hot | 1083.9 | 1347 | met on the schematic |
| Largest drain to source voltage of the devices on XI, XG, XO and the bank plates, and of M2, over a cycle at the regulated amplitude, 32 MHz range (sg13_lv limit) | at most 1600 | 1347 | mV | ff_hot | 841.18 | 1347 | met on the schematic |
| DC current of the pads' protection diodes at the settled amplitude, the larger pin; 3.5 nA is 5 percent of the smallest gate bias, I0/200 at 14.9 uA, 32 MHz range | at most 3.5 | 0.053453 | nA | ff_hot sample 2 | 0.011238 | 0.053453 | met on the schematic |
| Amplitude ratio over 100 ns of the slowest-decaying mode of the pins' impedances from 2 f0 to 10 GHz at full start-up bias, 12 MHz crystal with C0 2 pF | at most 1 | 4.5425e-31 |  | tt | 4.9434e-33 | 5.1609e-29 | met on the schematic |
| Amplitude ratio over 100 ns of the ringing above 300 MHz after a 10 fC kick into pa, late against earlier window, 12 MHz range | at most 1 | 0.16544 |  | ss_cold | 0.06647 | 0.16544 | met on the schematic |
| Modes that the pins bench resolved; none would leave pins_growth_12m without a figure to judge, 12 MHz range | at least 1 | 3 |  | tt | 3 | 3 | met on the schematic |
| I0 at the pins bench's operating point over I0start from R6 and U_T, 12 MHz range | at least 0.9, at most 1.15 | 1.1018 |  | ff_cold | 0.97197 | 1.1018 | met on the schematic |
| Amplitude ratio over 100 ns of the slowest-decaying mode of the pins' impedances from 2 f0 to 10 GHz at full start-up bias, 32 MHz crystal with C0 2 pF | at most 1 | 1.542e-05 |  | ss_hot | 1.5606e-06 | 1.542e-05 | met on the schematic |
| Amplitude ratio over 100 ns of the ringing above 300 MHz after a 10 fC kick into pa, late against earlier window, 32 MHz range | at most 1 | 3.4981e-05 |  | ss_hot | 4.8007e-06 | 3.4981e-05 | met on the schematic |
| Modes that the pins bench resolved; none would leave pins_growth_32m without a figure to judge, 32 MHz range | at least 1 | 4 |  | tt | 4 | 4 | met on the schematic |
| I0 at the pins bench's operating point over I0start from R6 and U_T, 32 MHz range | at least 0.9, at most 1.15 | 1.1014 |  | ff_cold | 0.96801 | 1.1014 | met on the schematic |
| Regulator branch current at zero amplitude; the zero-current state reads nA | at least 0.5 | 0.87631 | uA | ss_cold | 0.87631 | 1.6991 | met |
| Latched range after power-up with EN tied high and RANGE low | at most 0 | 0 |  | tt temp=-40 vdd=1.08 | 0 | 0 | met on the schematic |
| Latched range after power-up with EN tied high and RANGE high | at least 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic |
| Gate amplitude when READY rises, wake from sleep, 32 MHz range | at least 200 | 289.65 | mV | tt | 289.65 | 289.65 | met on the schematic |
| Supply current in sleep, from the transient before EN rises | at most 100 | 14.337 | nA | tt | 14.337 | 14.337 | met on the schematic |
| Gate amplitude when READY rises, full-Q crystal started below the AMPOK threshold, 32 MHz range | at least 200 | 158.08 | mV | ss_cold | 158.08 | 269.17 | missed on the schematic |
| Supply current asleep, 12 MHz range | at most 100 | 14.33 | nA | tt temp=27 | 14.33 | 14.33 | met on the schematic |
| Supply current asleep, 32 MHz range | at most 100 | 10.288 | nA | tt temp=27 | 10.288 | 10.288 | met on the schematic |
| Supply current asleep at 105 C, 12 MHz range | at most 300 | 191.26 | nA | tt temp=105 | 191.26 | 191.26 | met on the schematic |
| Supply current asleep at 105 C, 32 MHz range | at most 300 | 186.12 | nA | tt temp=105 | 186.12 | 186.12 | met on the schematic |
| Extractor duty from 200 mV at the input, worst of both ranges, running and after a sleep | at least 45, at most 55 | 49.38 | % | ss_cold | 49.38 | 50.448 | met on the schematic |
| Extractor trip point against VDD/2, worst of both ranges | at least -40, at most 40 | 26.407 | mV | ff_hot | -22.445 | 26.407 | met on the schematic |
| Extractor input conductance on XI, below a tenth of the lossless G_mcrit of 0.11 mS (12 MHz) | at most 11 | 3.2579 | uS | ff_cold | 2.2506 | 3.2579 | met on the schematic |

The regulated amplitude lies between 200.6 mV (ss_cold, mismatch) and 385.9 mV (ff_hot,
mismatch), met but not 15 mV inside the window (doc/failures.md; an R6 of rsil, tried on
the schematic, narrows the spread and is not drawn yet). V1 is read at XI, across C1; M1's
gate behind RS and CC sees 98 percent of it. With 30 mismatch samples at tt both ranges
lay within 278 to 294 mV at three sigma before the core's gate was coupled through CC
(doc/mismatch.md, not rerun). The crossings of the short benches are in doc/crossings.md
(runs before this core). The clock rows add back the trapezoidal rule's (omega h)^2/12,
printed as trap_ppm.

### CPU per bench

Read by doc/cpu_per_bench.py from the files of the same run, as the time from each deck
to its last log, which is each run's CPU time while every run has a core of its own. The
command benches are not in the table: the model bench took 13.3 CPU minutes over its five
corners and 10.8 more in the rerun of its planted fault, and the pull, logic and flow
benches take seconds each (their cpu_s figures and logs). time(1) gave 434 user and 2
system minutes for the whole of .ci/run and 57.7 minutes of wall time on eight cores,
against the 200 CPU minutes that the plan allows: the budget is open in signoff/pending
(doc/failures.md).

| Bench | Runs | Minutes a run, longest | Minutes in all |
|---|---|---|---|
| clkext | 5 | 1.7 | 7.2 |
| clock12 | 5 | 3.6 | 17.2 |
| clock32 | 5 | 8.0 | 37.9 |
| pins12 | 5 | 0.8 | 2.4 |
| pins32 | 5 | 1.5 | 4.3 |
| ready32 | 5 | 3.3 | 14.8 |
| reg | 5 | 3.4 | 13.8 |
| regramp | 5 | 0.1 | 0.3 |
| rn12 | 5 | 0.6 | 1.1 |
| rn32 | 5 | 0.6 | 1.1 |
| sat12 | 5 | 2.6 | 9.4 |
| sat32 | 5 | 3.7 | 14.6 |
| settle12 | 23 | 3.9 | 76.7 |
| settle32 | 23 | 8.6 | 153.7 |
| sleep | 2 | 0.1 | 0.2 |
| start12 | 3 | 7.1 | 19.6 |
| start32 | 3 | 9.3 | 26.8 |
| wake32 | 1 | 10.2 | 10.2 |
| all | 115 | | 411 |

## Layout

The core and the regulator are drawn by KLayout scripts with the kit's PCells
(layout/xosc_core.py, layout/xosc_reg.py). Each has a configuration of kind analog,
signoff/xosc_core.toml and signoff/xosc_reg.toml, which runs the kit's DRC, LVS and a
capacitance extraction and then its own rows on the extracted netlist (rn_32m_core,
cl_32m_core, start_reg). In signoff/xosc.toml every bench simulates both cells extracted,
with their fingers merged into devices with ng and the removed fingers' fringe kept as
capacitors, and each MIM bank merged into one MIM of equal area and perimeter, by
layout/merge_fingers.py;
the mirror bank and the extractor are still schematics with estimated wire loads.
layout/rules.py measures LU.b and the wide-metal spacings on both GDS as well.

| Cell | Size | Contents |
|---|---|---|
| xosc_core | 124.5 x 185.2 um | M1 in fingers beside its replica M8, the pseudo-resistors and the XI hold, C1, CC and C2 as one array of the MIM unit (C2A between CC and C2B), RS under the array, the range switches and sleep clamps |
| xosc_reg | 185.3 x 180.5 um | M6 and both halves of M8 as a common-centroid array of equal units with dummies, the cascodes beside it, R6 and its replica interleaved, the attenuator and filter MIMs, substrate ties |

![xosc_core](doc/xosc_core_layout.png) ![xosc_reg](doc/xosc_reg_layout.png)

The pictures are made by `make pictures` (doc/layout_png.py) from the GDS of the scripts.

## Design

| Block | Main devices and why |
|---|---|
| xosc_core | M1 sg13_lv_nmos 72/0.3 um in 24 fingers, 1.9 mS at 110 uA in ss_hot for 5 R_m at 32 MHz; its gate XG is coupled to the pin XI by CC (14 MIM units) in series with RS (rppd, 481 ohm at tt), which damps the package resonance; PMOS pseudo-resistors M3A, M3B 0.3/20 um from XO to XG and a replica diode M8 of M1 at I0/200 set the drain 0.4 to 0.8 V above the gate; a long transmission pair M4A, M4B holds XI at the drain DC, so the pins stay clear of the pad's diodes; C1, C2 as cap_cmim banks, C2 = 2 C1, the 12 MHz parts switched at their bottom plates, which sit at the pins' DC when open |
| xosc_mirror | M2 in 2/2 um PMOS units, 52 at 12 MHz and 100 at 32 MHz, so I0/I0start is the same in both ranges; 8 + 8 units feed the extractor |
| xosc_reg | Vittoz regulator (5.48): M6 24/1.5 um and M8 sixteen times wider in weak inversion, R6 32.1 kohm rppd, cascodes holding V_DS6 above 5 U_T, an MIM attenuator, a replica with its own start-up (SUR high once it runs), and AMPOK from the ratio of the loop current to the replica's |
| xosc_clkext | AC-coupled inverter (0.25 pF, 254 kohm to a replica of its trip point), starved from ICLK on both sides, long-channel devices, then an inv_2-strength buffer; clk_raw is held low in sleep |
| xosc_ctrl | RTL in Icarus through d_cosim: asynchronous clears from en_ana, AMPOK or STARTED low, a range latch held from the first AMPOK after enable until en_ana falls, a 256-cycle AMPOK-qualified ready count, and the kit's sg13g2_lgcp_1 clock gate |

## Model

model/ is a Python model of the oscillator in the terms of Vittoz, *Low-Power Crystal and
MEMS Oscillators*. At the corner it runs at, its command bench (model/bench.py) simulates
the blocks it needs: the core by .op and .ac at 24 bias currents for R_n, its reactance and
the gate gain against I0, a DC sweep of a copy of M1 for its describing function, and the
regulator with the mirror driven by a sine at the range's frequency from 50 to 500 mV for
I0(V1) and AMPOK's threshold. From these it takes

- the regulated amplitude where the regulator's I0(V1) meets the current that the core
  needs to sustain V1 (Fig. 5.14),
- the start-up time of the full-Q crystal from 10 uV to 90 percent of that amplitude, by
  integrating dV1/dt = V1 (|R_n(I0, V1)| - R_m) / (2 L_m) with I0 on the regulator's curve,
- V1 when READY rises, 256 cycles after the envelope reaches AMPOK's threshold,
- the pulling from the core's reactance at the fundamental,
- a Leeson estimate of the phase noise, with the noise factor from a .noise analysis of
  the core at its regulated bias. ngspice has no periodic noise analysis, so this is an
  estimate, and it leaves out flicker noise, the regulator's noise on VBP and the cycle's
  modulation of the drain noise.

Two short closed-loop transistor runs (regulator, mirror, core, extractor and package,
driven by the motional current at 6 percent either side of the model's amplitude) give the
transistors' steady amplitude for the comparison rows. The start-up treats the regulator
as settled at each amplitude. The regulated amplitude is searched from zero amplitude up,
so that a weak core that regulates below the regulator's first step still gets its
start-up time, and where AMPOK's threshold lies above the regulated amplitude the bench
says that READY never rises and prints no READY figures.

The sign-off run of 1650e09 (Results above) read start-up times of 0.45 to 0.72 ms
(12 MHz) and 0.31 to 0.44 ms (32 MHz) over the five corners, the model 1.0 to 3.1 percent
from the transistors, V1 at READY of 186.4 and 178.1 mV at ss_cold (the R19 shortfall, in
both ranges), an estimated -136.6 and -139.5 dBc/Hz at 100 kHz at tt, and 13.3 CPU
minutes for the five corners. The model takes M1's gate swing as the share of V1 that
passes RS and CC, which the core sweep reads at each bias. Where a slip leaves the
regulated amplitude near 100 mV, as the planted fault below does, the regulator's and the
core's curves meet at a shallow angle and the model reads 13 to 46 percent above the
transistors (doc/failures.md, runs of b30b48a).

The pull bench (model/pull.py) finds the load capacitance that the core presents at the
fundamental at 1.08 and 1.32 V from the same core simulations, where Re(Z) = -R_m, and
prints the pulling between them (stretch row pull_supply). It leaves out the regulator's
input capacitance on XI. The same run read 0.075 to 0.162 ppm over the five corners
(ff_cold worst).

## Control logic

rtl/xosc_ctrl_tb.sv is a self-checking Icarus testbench around xosc_ctrl, with a
behavioural crystal whose envelope grows and decays with the full-Q crystal's time
constants, AMPOK and STARTED with the regulator's thresholds, and a model of the kit's
clock gate. Its cases power up with EN high in either range, change the range in sleep,
dip AMPOK while running with the pin changed, sleep during the ready count, let EN fall
at 32 offsets around READY's edge, and raise AMPOK before the first clock. Every CLK
pulse must be a whole half period, and any unknown output after power-up counts. The
command bench ctrl_bench prints failures and unknown_outputs (rows logic_bench and
logic_reset).

flow/ctrl_flow.sh takes the block through the stock OpenROAD-flow-scripts flow of
ihp-sg13g2 at the slow and fast corners, with clk_raw constrained at 20 ns, and reports
routing violations and the worst setup and hold slack with a 5 percent derate from OpenSTA,
one corner at a time, on the routed design (command bench ctrl_flow). The range latch and
its hold have no clock, so RANGE to range_q is not timed; RANGE must be stable while EN is
high. Both corners use the flow's one nominal extraction. `signoff sim signoff/xosc.toml
ctrl_flow` on 2026-12-25 read 0 violations, 5.11 ns of setup slack (slow) and 0.13 ns of
hold slack (fast), and ctrl_bench 0 failures and 0 unknown outputs.

## Planted faults

Each fault is a patch in tests/faults that `signoff run` applies to a copy of the project,
rebuilds and reruns against the row named below, which must then fail.

| Patch | Slip | Row that catches it |
|---|---|---|
| core_banks_grounded | the 12 MHz banks' bottom plates on VSS, in schematic and layout | cl_32m_core (xosc_core.toml) |
| core_drain_on_xi | M1's first drain riser drawn through the XG via stack in the layout | lvs (xosc_core.toml) |
| ctrl_range_latch_awake | the range latch open whenever AMPOK dips | logic_bench |
| mirror_bank_long | M2A, the 12 MHz bank of the mirror, at L = 20 um for 2 um | tstart_12m (model) |

With mirror_bank_long the 12 MHz range starts at a tenth of its current, and the model
reads start-up times of 5.26 ms (ff_cold) to 20.26 ms (ss_hot) against 3 ms, so the row
fails at every corner (faults check of the sign-off run of 1650e09). With
core_banks_grounded the load capacitance in the 32 MHz range reads 4.65 to 5.56 pF against
3.5 pF at every corner. The other two were caught in the same runs.

## Use

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, xschem, Icarus Verilog, Magic, Netgen, OpenROAD-flow-scripts in $FLOW_HOME with
OpenROAD and Yosys, and KLayout with a Python that imports its klayout module
($PYTHON_EXE). Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that every failing item is on signoff/pending, which CI
prints.

```
make run       # netlists, layout and extraction, then the macro at tt in both ranges (no mismatch)
make test      # build from source, pytest, the own rule script, then signoff run on every configuration
make mismatch  # outside CI: 30 mismatch samples of both settle benches at tt, into doc/mismatch.md
make pictures  # the layout pictures above
make datasheet # the datasheet's plots from a sign-off run and a model run (needs matplotlib)
```

The datasheet of both ranges is doc/datasheet.md.

.ci/run installs the Python packages (numpy, scipy, pytest) in a project-local venv, and
the klayout module there if $PYTHON_EXE lacks it, and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: xosc_core, xosc_mirror, xosc_reg, xosc_clkext |
| spice/ | xosc.spice, the hand-written top level |
| model/ | the Python model and its command bench |
| rtl/ | xosc_ctrl.sv, the control logic, and its testbench |
| flow/ | the OpenROAD-flow-scripts set-up of xosc_ctrl and its script |
| bench/ | ngspice decks, crystal and package models, the d_cosim wrapper, measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | KLayout scripts of the drawn cells, the finger merge and the own rule script |
| tests/ | pytest: measurement code, post-processing, crystal models, bench copies, rule script, finger merge and the model; cases in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet, design review table, failure notes, crossings, the 30-sample mismatch record, and the scripts behind the CPU table, the mismatch record, the datasheet's plots and the pictures |

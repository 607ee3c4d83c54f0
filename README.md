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
               |                 | C1, C2 banks      |        +-----------+   +-------+
               |                 +-------------------+          ^   |  |
               +------------------------------------------------+   |  +--> READY
                    en_ana, range_q to every block  <---------------+
                                                        EN, RANGE --> xosc_ctrl
```

## Results

Every figure below is from one run: `signoff run signoff/xosc.toml`, called by .ci/run on a
clean clone of commit 9f1f8d0 on 2026-12-24, which ended SIGNOFF OPEN (every failing item is
on signoff/pending). All figures are from the schematic netlists, with junction areas and
estimated wire loads; no block is drawn yet, so none is from an extracted layout. The table
is that run's spec/table.md; Worst is the figure nearest its limit over the corners and
samples that the row covers.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Negative resistance at full start-up bias over R_m, 12 MHz range | at least 5 | 9.7099 |  | ss_hot | 9.7099 | 14.706 | met on the schematic |
| Negative resistance at full start-up bias over R_m, 32 MHz range | at least 5 | 8.3541 |  | ss_hot | 8.3541 | 11.394 | met on the schematic |
| Regulated gate amplitude, 12 MHz range | at least 200, at most 400 | 206.33 | mV | ss_cold | 206.33 | 385.17 | met on the schematic |
| Regulated gate amplitude, 32 MHz range | at least 200, at most 400 | 208.5 | mV | ss_cold | 208.5 | 379.76 | met on the schematic |
| Regulated gate amplitude with mismatch, 12 MHz range | at least 200, at most 400 | 204.9 | mV | ss_cold sample 1 | 204.9 | 390.16 | met on the schematic |
| Regulated gate amplitude with mismatch, 32 MHz range | at least 200, at most 400 | 206.84 | mV | ss_cold sample 1 | 206.84 | 384.56 | met on the schematic |
| Envelope deviation from its final value, 12 MHz range | at most 5 | 0.058298 | % | ff_hot | 0.025304 | 0.058298 | met on the schematic |
| Envelope deviation from its final value, 32 MHz range | at most 5 | 0.48279 | % | ss_hot | 0.064016 | 0.48279 | met on the schematic |
| Regulated supply current, 32 MHz range | at most 150 | 49.837 | uA | tt | 49.837 | 49.837 | met on the schematic |
| Regulated supply current, 32 MHz range, stretch | at most 60 | 49.837 | uA | tt | 49.837 | 49.837 | met on the schematic (stretch) |
| Clock duty cycle into one standard-cell buffer, 12 MHz range | at least 45, at most 55 | 53.284 | % | ff_cold | 50.147 | 53.284 | met on the schematic |
| Clock duty cycle into one standard-cell buffer, 32 MHz range | at least 45, at most 55 | 49.27 | % | ss_cold | 49.27 | 50.584 | met on the schematic |
| Clock frequency above the motional frequency, 12 MHz range | at least 0, at most 2000 | 652.92 | ppm | ss_cold | 652.92 | 756.91 | met on the schematic |
| Clock frequency above the motional frequency, 32 MHz range | at least 0, at most 2000 | 442.34 | ppm | ss_cold | 442.34 | 503.44 | met on the schematic |
| Clock edges missing or extra after ready, wake from sleep, 32 MHz range | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Gate amplitude after a supply ramp at 1.08 V and -40 C, 12 MHz range | at least 200 | 205.96 | mV | ss_cold temp=-40 vdd=1.08 | 205.96 | 237.3 | met on the schematic |
| Gate amplitude after a supply ramp at 1.08 V and -40 C, 32 MHz range | at least 200 | 203.64 | mV | ss_cold temp=-40 vdd=1.08 | 203.64 | 224.43 | met on the schematic |
| Start-up time, full-Q crystal, 12 MHz range (model) | at most 3 |  | ms |  |  |  | not measured |
| Start-up time, full-Q crystal, 32 MHz range (model) | at most 2 |  | ms |  |  |  | not measured |
| Model against transistors, regulated amplitude, 12 MHz range | at most 10 |  | % |  |  |  | not measured |
| Model against transistors, regulated amplitude, 32 MHz range | at most 10 |  | % |  |  |  | not measured |
| Supply-induced pulling across 1.08 to 1.32 V, stretch | at most 2 |  | ppm |  |  |  | not measured (stretch) |
| Control logic, self-checking bench failures | at most 0 |  |  |  |  |  | not measured |
| Control logic, unknown outputs after reset | at most 0 |  |  |  |  |  | not measured |
| Control logic, routing violations | at most 0 |  |  |  |  |  | not measured |
| Control logic, worst setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| Control logic, worst hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| M1 V_DS - V_DSAT over a cycle at the regulated amplitude, 12 MHz range | at least 100 | 107.88 | mV | ss_hot | 107.88 | 287.13 | met on the schematic |
| M2 V_SD - V_DSAT over a cycle at the regulated amplitude, 12 MHz range | at least 50 | 319.28 | mV | ss_hot | 319.28 | 582.59 | met on the schematic |
| M1 V_DS - V_DSAT over a cycle at the regulated amplitude, 32 MHz range | at least 100 | 117.53 | mV | ss_cold | 117.53 | 327.08 | met on the schematic |
| M2 V_SD - V_DSAT over a cycle at the regulated amplitude, 32 MHz range | at least 50 | 251.56 | mV | ss_hot | 251.56 | 546.93 | met on the schematic |
| Minimum V_DS of the sensing transistor M6 over the cycle, in U_T | at least 5 | 8.2027 |  | ss_cold | 8.2027 | 11.912 | met on the schematic |
| Regulator I0(V1) against the weak-inversion curve of the regulator | at most 5 | 18.21 | % | ss_hot | 7.3293 | 18.21 | missed on the schematic |
| I0 after a 1 ms supply ramp with no crystal, over I0start from the regulator's design values | at least 0.8 | 0.94687 |  | ss_hot | 0.94687 | 1.1038 | met on the schematic |
| Latched range after power-up with EN tied high and RANGE low | at most 0 | 0 |  | tt temp=-40 vdd=1.08 | 0 | 0 | met on the schematic |
| Latched range after power-up with EN tied high and RANGE high | at least 1 | 1 |  | tt temp=-40 vdd=1.08 | 1 | 1 | met on the schematic |
| Gate amplitude when READY rises, wake from sleep, 32 MHz range | at least 200 | 286.71 | mV | tt | 286.71 | 286.71 | met on the schematic |
| Supply current in sleep, from the transient before EN rises | at most 100 | 14.404 | nA | tt | 14.404 | 14.404 | met on the schematic |
| Extractor duty from 200 mV at the input, worst of both ranges, running and after a sleep | at least 45, at most 55 | 49.38 | % | ss_cold | 49.38 | 50.448 | met on the schematic |
| Extractor trip point against VDD/2, worst of both ranges | at least -40, at most 40 | 26.407 | mV | ff_hot | -22.445 | 26.407 | met on the schematic |
| Extractor input conductance on XI, below a tenth of the lossless G_mcrit of 0.11 mS (12 MHz) | at most 11 | 3.2579 | uS | ff_cold | 2.2506 | 3.2579 | met on the schematic |

In that run the regulated amplitude lies between 205 mV (ss_cold) and 390 mV (ff_hot,
mismatch), inside the 200 to 400 mV window; the start-up margin is least at ss_hot (rn
rows). The clock runs 442 to 757 ppm above the motional frequency, read about 13 ppm low
by the trapezoidal step (doc/failures.md). Rows not met, and parts not built yet, are in
signoff/pending.

### CPU per bench

Read by doc/cpu_per_bench.py from the files of the same run: each run is one
single-threaded ngspice process, and the run had the machine's 8 cores to itself, so the
minutes are CPU minutes (time(1) gave 470 user minutes for the whole of .ci/run, 61
minutes of wall time). The plan budgeted 190 CPU minutes; the settle benches with mismatch
take three quarters, and the budget is an open item.

| Bench | Runs | Minutes a run, longest | Minutes in all |
|---|---|---|---|
| clkext | 5 | 0.9 | 4.1 |
| clock12 | 5 | 4.7 | 22.1 |
| clock32 | 5 | 6.7 | 31.4 |
| reg | 5 | 2.8 | 14.1 |
| regramp | 5 | 0.0 | 0.2 |
| rn12 | 5 | 0.0 | 0.1 |
| rn32 | 5 | 0.0 | 0.1 |
| sat12 | 5 | 2.0 | 7.3 |
| sat32 | 5 | 3.4 | 12.1 |
| settle12 | 23 | 6.9 | 145.7 |
| settle32 | 23 | 10.8 | 207.5 |
| start12 | 3 | 4.0 | 11.4 |
| start32 | 3 | 5.7 | 15.9 |
| wake32 | 1 | 5.7 | 5.7 |
| all | 98 | | 478 |

## Layout

The core and the regulator are drawn by KLayout scripts with the kit's PCells
(layout/xosc_core.py, layout/xosc_reg.py). Each has a configuration of kind analog,
signoff/xosc_core.toml and signoff/xosc_reg.toml, which runs the kit's DRC, LVS and a
capacitance extraction and then its own row on the extracted netlist (rn_32m_core,
start_reg). In signoff/xosc.toml every bench simulates both cells extracted, with their
fingers and MIM units merged back into the schematic's devices by layout/merge_fingers.py;
the mirror bank and the extractor are still schematics with estimated wire loads.
layout/rules.py measures LU.b and the wide-metal spacings on both GDS as well.

| Cell | Size | Contents |
|---|---|---|
| xosc_core | 124.5 x 150.4 um | M1 in fingers beside its replica M8, the pseudo-resistors, C1 and C2 as arrays of one MIM unit, the range switches and sleep clamps |
| xosc_reg | 185.3 x 180.5 um | M6 and both halves of M8 as a common-centroid array of equal units with dummies, the cascodes beside it, R6 and its replica interleaved, the attenuator and filter MIMs, substrate ties |

![xosc_core](doc/xosc_core_layout.png) ![xosc_reg](doc/xosc_reg_layout.png)

The pictures are made by `make pictures` (doc/layout_png.py) from the GDS of the scripts.

## Design

| Block | Main devices and why |
|---|---|
| xosc_core | M1 sg13_lv_nmos 72/0.3 um in 24 fingers, 1.9 mS at 110 uA in ss_hot for 5 R_m at 32 MHz; PMOS pseudo-resistor M3A, M3B 0.3/20 um from XO to XI and a replica diode M8 of M1 at I0/200 set the drain 0.4 to 0.5 V above the gate; C1, C2 as cap_cmim banks, C2 = 2 C1, the 12 MHz parts switched at their bottom plates, which sit at the drain DC when open |
| xosc_mirror | M2 in 2/2 um PMOS units, 52 at 12 MHz and 100 at 32 MHz, so I0/I0start is the same in both ranges; 8 + 8 units feed the extractor |
| xosc_reg | Vittoz regulator (5.48): M6 24/1.5 um and M8 sixteen times wider in weak inversion, R6 32.1 kohm rppd, cascodes holding V_DS6 above 5 U_T, an MIM attenuator, a replica with its own start-up (SUR high once it runs), and AMPOK from the ratio of the loop current to the replica's |
| xosc_clkext | AC-coupled inverter (0.25 pF, 254 kohm to a replica of its trip point), starved from ICLK on both sides, long-channel devices, then an inv_2-strength buffer; clk_raw is held low in sleep |
| xosc_ctrl | RTL in Icarus through d_cosim: asynchronous clears from en_ana or AMPOK low, range latch open while en_ana is low or the replica has not started, a 256-cycle AMPOK-qualified ready count, and the kit's sg13g2_lgcp_1 clock gate |

## Use

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, xschem, Icarus Verilog, Magic, Netgen, and KLayout with a Python that imports
its klayout module ($PYTHON_EXE). Only a last line of SIGNOFF PASS from `signoff run` is
signed off; SIGNOFF OPEN means that every failing item is on signoff/pending, which CI
prints.

```
make run       # netlists, layout and extraction, then the macro at tt in both ranges (no mismatch)
make test      # build from source, pytest, the own rule script, then signoff run on every configuration
make mismatch  # outside CI: 30 mismatch samples of both settle benches at tt, into doc/mismatch.md
make pictures  # the layout pictures above
```

.ci/run installs the Python packages (numpy, scipy, pytest) in a project-local venv, and
the klayout module there if $PYTHON_EXE lacks it, and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: xosc_core, xosc_mirror, xosc_reg, xosc_clkext |
| spice/ | xosc.spice, the hand-written top level |
| rtl/ | xosc_ctrl.sv, the control logic |
| bench/ | ngspice decks, crystal and package models, the d_cosim wrapper, measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | KLayout scripts of the drawn cells, the finger merge and the own rule script |
| tests/ | pytest: measurement code, post-processing, crystal models, bench copies, rule script and finger merge; cases in tests/cases, planted faults in tests/faults |
| doc/ | design review table, failure notes, crossings, the 30-sample mismatch record, and the scripts behind the CPU table, the mismatch record and the pictures |

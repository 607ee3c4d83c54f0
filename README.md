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

RUN_LINE

RESULTS_TABLE

The regulated amplitude sits near 205 mV at ss_cold and 385 mV at ff_hot, inside the
200 to 400 mV window; the start-up margin is least at ss_hot (rn rows). The clock pulls
440 to 760 ppm above the motional frequency, read about 13 ppm low by the trapezoidal
step (doc/failures.md). Rows not met, and parts not built yet, are in signoff/pending.

### CPU per bench

CPU_TABLE

## Design

| Block | Main devices and why |
|---|---|
| xosc_core | M1 sg13_lv_nmos 72/0.3 um in 24 fingers, 1.9 mS at 110 uA in ss_hot for 5 R_m at 32 MHz; PMOS pseudo-resistor M3A, M3B 0.3/20 um from XO to XI and a replica diode M8 of M1 set the drain 0.4 to 0.5 V above the gate; C1, C2 as cap_cmim banks, C2 = 2 C1, the 12 MHz parts switched at their bottom plates |
| xosc_mirror | M2 in 2/2 um PMOS units, 52 at 12 MHz and 100 at 32 MHz, so I0/I0start is the same in both ranges; 8 + 8 units feed the extractor |
| xosc_reg | Vittoz regulator (5.48): M6 24/1.5 um and M8 sixteen times wider in weak inversion, R6 32.1 kohm rppd, cascodes holding V_DS6 above 5 U_T, an MIM attenuator, a replica with its own start-up, and AMPOK from the ratio of the loop current to the replica's |
| xosc_clkext | AC-coupled inverter (0.25 pF, 254 kohm to a replica of its trip point), starved from ICLK on both sides, long-channel devices, then an inv_2-strength buffer; clk_raw is held low in sleep |
| xosc_ctrl | RTL in Icarus through d_cosim: asynchronous clears from en_ana or AMPOK low, range latch transparent while either is low, a 256-cycle AMPOK-qualified ready count, and the kit's sg13g2_lgcp_1 clock gate |

## Use

The project needs the `signoff` command, ngspice 45 with the IHP SG13G2 kit under
$PDK_ROOT, xschem and Icarus Verilog. Only a last line of SIGNOFF PASS from `signoff run`
is signed off; SIGNOFF OPEN means that every failing item is on signoff/pending.

```
make run     # netlists, then the macro at tt in both ranges (no mismatch), printing its figures
make test    # build from source, pytest, then signoff run on every configuration in signoff/
```

.ci/run installs the Python packages (numpy, scipy, pytest) in a project-local venv and
calls `make test`.

## Files

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: xosc_core, xosc_mirror, xosc_reg, xosc_clkext |
| spice/ | xosc.spice, the hand-written top level |
| rtl/ | xosc_ctrl.sv, the control logic |
| bench/ | ngspice decks, crystal and package models, the d_cosim wrapper, measurement code |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest: measurement code, post-processing and crystal models |
| doc/ | design review table, failure notes, cpu_per_bench.py |

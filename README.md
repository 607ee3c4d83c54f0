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

RESULTS_TABLE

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
| tests/ | pytest: measurement code and crystal models |
| doc/ | design review table, failure notes |

# xosc datasheet

xosc is a Pierce crystal oscillator hard macro on IHP SG13G2 for a microcontroller that
sleeps often. It drives an external crystal between XI and XO in a 12 MHz or a 32 MHz
range, selected by the RANGE pin, and releases a clean clock on CLK once the amplitude is
good. A Vittoz amplitude regulator starts the core at full bias, so the macro starts
quickly, and cuts the bias as the oscillation builds, so it settles to a low regulated
current. In sleep the whole macro draws tens of nanoamperes at 27 C and about 190 nA at
105 C on typical silicon, more on fast silicon.

Every figure below names the run that made it and whether it comes from the model, from
the schematic (the mirror bank, the extractor, the logic and the kit's cells) with the
extracted core and regulator, or from a drawn block alone. Rows still open are listed in
signoff/pending.

## Pins

| Pin | Direction | Function |
|---|---|---|
| XI | analog | crystal, gate side (M1's gate through RS and CC, regulator input, extractor input); sits at the drain DC |
| XO | analog | crystal, drain side (M1 drain, bias current I0) |
| EN | input | high to run; low puts the macro to sleep |
| RANGE | input | low for the 12 MHz range, high for 32 MHz; held from the first AMPOK after EN until EN falls, so it must be stable while EN is high |
| CLK | output | gated clock, low until READY, with no short pulse at either end |
| READY | output | high while CLK runs, 256 cycles after the amplitude is good |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | |

## Operating conditions

| Quantity | Min | Max | Unit |
|---|---|---|---|
| Supply VDD | 1.08 | 1.32 | V |
| Junction temperature | -40 | 105 | C |
| CLK load | | one sg13g2_buf_2 and 10 fF of wire | |

## Crystal

The macro is specified for these crystals. Each bench adds 1.5 nH and 0.2 ohm of bond wire
on each pin, 1.0 pF of package and board on each pin, and 0.2 pF between the pins. Each pad
carries 0.4 pF of metal and routing and the kit's primary protection, diodevss_2kv to VSS
and diodevdd_2kv to the pad ring's supply (the diodes of sg13g2_IOPadAnalog, without its
clamps and secondary protection). At a pin voltage of 0.65 V the diodes add 51 to 55 fF
to each pin at 12 and 32 MHz and leak less than 1 pA at 105 C, which is at the level of
the simulator's gmin (bench/pad.sp, `signoff sim signoff/xosc.toml pad` at the five
corners on 2026-12-25, after the sign-off run below). XI and XO sit at the drain DC, about
0.4 to 0.7 V, and swing inside the rails, so the diodes stay off.

| Range | f (MHz) | R_m (ohm) | C_m (fF) | C0 (pF) |
|---|---|---|---|---|
| 12 MHz | 12 | 80 | 10 | 2 |
| 32 MHz | 32 | 40 | 5 | 2 |

## Operation

With EN high the analog part starts at once at full bias, and the regulator cuts the bias
as the envelope grows. AMPOK rises near three quarters of the regulated amplitude, and
after 256 further cycles READY rises and the clock gate opens on a whole cycle. When EN
falls with READY high, CLK stops low after its last whole pulse and the analog part sleeps
two cycles later. When EN falls before READY, the macro sleeps at once.

## Performance

Transistor figures are from the sign-off run of commit 6ac82c6 (`signoff run
signoff/xosc.toml` in .ci/run on a clean clone, 2026-12-25), with the core and the
regulator extracted from their layouts (capacitance) and the mirror bank, the extractor
and the kit's cells from their schematics, and the pads' diodes on both pins. Model
figures are from the model and pull benches of the same run. Worst is the value nearest
the limit over the five corners (tt; ss at 1.08 V, -40 and 105 C; ff at 1.32 V, -40 and
105 C) and, where listed, six fixed-seed mismatch samples at tt, ss_cold and ff_hot.

| Figure | Range | Limit | Worst | At | Source |
|---|---|---|---|---|---|
| Negative resistance at start-up bias, over R_m | 12 MHz | at least 5 | 9.28 | ss_hot | extracted core |
| | 32 MHz | at least 5 | 8.05 | ss_hot | extracted core |
| Regulated gate amplitude, corners (mV) | 12 MHz | 200 to 400 | 206.7 to 382.9 | ss_cold, ff_hot | schematic |
| | 32 MHz | 200 to 400 | 209.6 to 381.1 | ss_cold, ff_hot | schematic |
| Regulated gate amplitude, mismatch (mV) | 12 MHz | 200 to 400 | 200.6 to 385.9 | ss_cold, ff_hot | schematic |
| | 32 MHz | 200 to 400 | 203.5 to 383.6 | ss_cold, ff_hot | schematic |
| Amplitude settling, deviation from final (%) | 12 MHz | at most 5 | 1.11 | ss_hot | schematic |
| | 32 MHz | at most 5 | 3.75 | ss_hot | schematic |
| Regulated supply current (uA) | 32 MHz | at most 150 | 53.7 | tt | schematic |
| Clock duty cycle into one buffer (%) | 12 MHz | 45 to 55 | 50.50 | ss_hot | schematic |
| | 32 MHz | 45 to 55 | 50.52 | ff_cold | schematic |
| Clock above the motional frequency (ppm) | 12 MHz | 0 to 2000 | 644 to 723 | ss_cold, ff_hot | schematic |
| | 32 MHz | 0 to 2000 | 444 to 478 | ss_cold, ff_hot | schematic |
| Gate amplitude after a supply ramp at 1.08 V, -40 C (mV) | 12 MHz | at least 200 | 205.8 | ss_cold | schematic |
| | 32 MHz | at least 200 | 207.7 | ss_cold | schematic |
| Gate amplitude when READY rises, wake from sleep (mV) | 32 MHz | at least 200 | 289.6 | tt | schematic |
| Gate amplitude when READY rises, full-Q crystal (mV) | 32 MHz | at least 200 | 158.1 (missed) | ss_cold | schematic |
| Pad diodes' DC current over the gate bias I0/200 (%) | 12 MHz | at most 5 | 0.09 | ff_cold | schematic |
| | 32 MHz | at most 5 | 0.27 | ss_hot | schematic |
| Lowest voltage on XI and XO over a cycle (mV) | 12 MHz | at least 0 | 322 | ff_hot | schematic |
| | 32 MHz | at least 0 | 268 | ff_hot | schematic |
| Largest terminal voltage on the pins' devices (mV) | 12 MHz | at most 1600 | 1382 | ff_hot | schematic |
| | 32 MHz | at most 1600 | 1347 | ff_hot | schematic |
| Slowest mode above f0, amplitude over 100 ns | 12 MHz | below 1 | 5e-29 | ff_cold | extracted core |
| | 32 MHz | below 1 | 1.5e-5 | ss_hot | extracted core |
| Start-up, full-Q crystal, 10 uV to 90 percent (ms) | 12 MHz | at most 3 | 0.72 | ss_hot | model |
| | 32 MHz | at most 2 | 0.44 | ss_hot | model |
| Model against transistors, regulated amplitude (%) | 12 MHz | at most 10 | 3.13 | ss_hot | model |
| | 32 MHz | at most 10 | 2.98 | ss_hot | model |
| Pulling from 1.08 to 1.32 V (ppm, stretch) | both | at most 2 | 0.51 | ff_cold | model |
| Phase noise at 100 kHz, estimate (dBc/Hz) | 12 MHz | | -136.6 | tt | model |
| | 32 MHz | | -139.5 | tt | model |

The gate amplitude V1 is read at XI, node 1 of the Pierce circuit across C1, which the
regulator senses. M1's gate sits behind RS and CC and sees 98 percent of it (sat12 at tt
on the drawn core: 278.2 mV at XG against 283.6 mV at XI).

The regulated amplitude follows U_T, so it is lowest cold on slow silicon and highest hot
on fast silicon. It is met everywhere but lies within 1 to 15 mV of the window's edges.
With the full-Q crystal, READY can rise while the envelope is still below 200 mV at the
cold corners (the model gives 186.4 mV at 12 MHz and 178.1 mV at 32 MHz at ss_cold), since
AMPOK rises near three quarters of the regulated amplitude and the envelope grows slowly
near regulation. Both are open in signoff/pending.

## Sleep

| Figure | 27 C | 105 C | Limit | Source |
|---|---|---|---|---|
| Sleep current, 12 MHz range (nA) | 14.2 | 191.0 | 100 at 27 C, 300 at 105 C | schematic, tt |
| Sleep current, 32 MHz range (nA) | 10.1 | 185.7 | 100 at 27 C, 300 at 105 C | schematic, tt |

The limits are the project's own and are judged on typical silicon. On fast silicon at
105 C the sleep current fails the 300 nA limit.

## Curves

The plots are drawn by doc/datasheet_plots.py from the folders of the runs named on each
(`make datasheet`, which needs matplotlib).

![Regulated amplitude against temperature](datasheet_amplitude.png)
![Supply current at the corners](datasheet_current.png)
![Full-Q start-up from the model](datasheet_startup.png)
![Regulator and core curves at tt](datasheet_regulation.png)
![Phase noise estimate](datasheet_phase_noise.png)

The phase noise is Leeson's estimate with the noise factor from a .noise analysis of the
core at its regulated bias. ngspice has no periodic noise analysis, so the figure leaves
out flicker noise, the regulator's noise on VBP and the cycle's modulation of the drain
noise.

![Negative resistance against C0](datasheet_rn_c0.png)

The negative resistance at start-up bias falls with the crystal's C0, shown at ss_hot, the
worst corner, over the specified R_m (rn12 and rn32 sweep C0 after their own figure). The
table gives, for each C0, the largest crystal ESR that still leaves five times its value
of negative resistance at the worst corner, and whether every mode above f0 decays at
every corner with that C0 (pins12 and pins32 sweep C0 as well; 6 pF is not in their
sweep). It is printed by doc/esr_table.py from the sign-off run of 6ac82c6.

| C0 (pF) | 12 MHz: largest ESR (ohm) | at | 32 MHz: largest ESR (ohm) | at | Modes above f0 |
|---|---|---|---|---|---|
| 0.5 | 241 | ss_hot | 133 | ss_hot | decay |
| 1 | 203 | ss_hot | 102 | ss_hot | decay |
| 2 | 148 | ss_hot | 64 | ss_hot | decay |
| 3 | 113 | ss_hot | 44 | ss_hot | decay |
| 4 | 88 | ss_hot | 32 | ss_hot | decay |
| 5 | 71 | ss_hot | 24 | ss_hot | decay |
| 6 | 58 | ss_hot | 19 | ss_hot | not run |
| 7 | 48 | ss_hot | 15 | ss_hot | decay |

With the specified R_m the macro is therefore claimed for C0 from 0.5 to 4 pF at 12 MHz
(80 ohm) and from 0.5 to 3 pF at 32 MHz (40 ohm).

## Layout

| Cell | Size |
|---|---|
| xosc_core | 124.5 x 185.2 um |
| xosc_reg | 185.3 x 180.5 um |

![xosc_core](xosc_core_layout.png) ![xosc_reg](xosc_reg_layout.png)

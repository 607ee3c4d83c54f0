# xosc datasheet

xosc is a Pierce crystal oscillator hard macro on IHP SG13G2 for a microcontroller that
sleeps often. It drives an external crystal between XI and XO in a 12 MHz or a 32 MHz
range, selected by the RANGE pin, and releases a clean clock on CLK once the amplitude is
good. A Vittoz amplitude regulator starts the core at full bias, so the macro starts
quickly, and cuts the bias as the oscillation builds, so it settles to a low regulated
current. In sleep the whole macro draws tens of nanoamperes.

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
clamps and secondary protection). The diodes add 52 to 55 fF to each pin at 12 and 32 MHz
and leak below 1 pA at 105 C with the pin between 0.3 and 1.0 V, which is under the
simulator's gmin resolution (kit's diode model at tt and ff, 27 and 105 C). XI and XO sit
at the drain DC, about 0.4 to 0.7 V, and swing inside the rails, so the diodes stay off.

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

Transistor figures are from the sign-off run of commit 8a51b38 (`signoff run
signoff/xosc.toml` in .ci/run on a clean clone, 2026-12-25), with the core and the
regulator extracted from their layouts (capacitance) and the mirror bank, the extractor
and the kit's cells from their schematics. Model figures are from `signoff sim
signoff/xosc.toml model` and `pull` of commit a7310f3 on the same day. Worst is the value
nearest the limit over the five corners (tt; ss at 1.08 V, -40 and 105 C; ff at 1.32 V,
-40 and 105 C) and, where listed, six fixed-seed mismatch samples at tt, ss_cold and
ff_hot.

| Figure | Range | Limit | Worst | At | Source |
|---|---|---|---|---|---|
| Negative resistance at start-up bias, over R_m | 12 MHz | at least 5 | 9.71 | ss_hot | extracted core |
| | 32 MHz | at least 5 | 8.33 | ss_hot | extracted core |
| Regulated gate amplitude, corners (mV) | 12 MHz | 200 to 400 | 208.6 to 388.8 | ss_cold, ff_hot | schematic |
| | 32 MHz | 200 to 400 | 210.7 to 384.7 | ss_cold, ff_hot | schematic |
| Regulated gate amplitude, mismatch (mV) | 12 MHz | 200 to 400 | 203.1 to 391.6 | ss_cold, ff_hot | schematic |
| | 32 MHz | 200 to 400 | 204.7 to 387.0 | ss_cold, ff_hot | schematic |
| Amplitude settling, deviation from final (%) | 12 MHz | at most 5 | 2.13 | ff_cold | schematic |
| | 32 MHz | at most 5 | 4.66 | ff_cold | schematic |
| Regulated supply current (uA) | 32 MHz | at most 150 | 51.4 | tt | schematic |
| Clock duty cycle into one buffer (%) | 12 MHz | 45 to 55 | 50.42 | ss_hot | schematic |
| | 32 MHz | 45 to 55 | 50.51 | ff_cold | schematic |
| Clock above the motional frequency (ppm) | 12 MHz | 0 to 2000 | 650 to 733 | ss_cold | schematic |
| | 32 MHz | 0 to 2000 | 453 to 487 | ss_cold | schematic |
| Gate amplitude after a supply ramp at 1.08 V, -40 C (mV) | 12 MHz | at least 200 | 208.5 | ss_cold | schematic |
| | 32 MHz | at least 200 | 207.3 | ss_cold | schematic |
| Gate amplitude when READY rises, wake from sleep (mV) | 32 MHz | at least 200 | 290.7 | tt | schematic |
| Gate amplitude when READY rises, full-Q crystal (mV) | 32 MHz | at least 200 | 163.4 (missed) | ss_cold | schematic |
| Start-up, full-Q crystal, 10 uV to 90 percent (ms) | 12 MHz | at most 3 | 0.69 | ss_hot | model |
| | 32 MHz | at most 2 | 0.43 | ss_hot | model |
| Model against transistors, regulated amplitude (%) | 12 MHz | at most 10 | 4.11 | ss_cold | model |
| | 32 MHz | at most 10 | 3.36 | ss_hot | model |
| Pulling from 1.08 to 1.32 V (ppm, stretch) | both | at most 2 | 0.16 | ff_cold | model |
| Phase noise at 100 kHz, estimate (dBc/Hz) | 12 MHz | | -137.6 | tt | model |
| | 32 MHz | | -140.5 | tt | model |

The gate amplitude V1 is read at XI, node 1 of the Pierce circuit across C1, which the
regulator senses. M1's gate sits behind RS and CC and sees 98 percent of it (sat12 at tt
on the drawn core: 278.2 mV at XG against 283.6 mV at XI).

The regulated amplitude follows U_T, so it is lowest cold on slow silicon and highest hot
on fast silicon. It is met everywhere but lies within 3 to 9 mV of the window's edges.
With the full-Q crystal, READY can rise while the envelope is still below 200 mV at the
cold corners (the model gives 185.8 mV at 12 MHz and 176.6 mV at 32 MHz at ss_cold), since
AMPOK rises near three quarters of the regulated amplitude and the envelope grows slowly
near regulation. Both are open in signoff/pending.

## Sleep

| Figure | 27 C | 105 C | Limit | Source |
|---|---|---|---|---|
| Sleep current, 12 MHz range (nA) | 14.2 | 191.0 | 100 at 27 C, 300 at 105 C | schematic, tt |
| Sleep current, 32 MHz range (nA) | 10.1 | 185.7 | 100 at 27 C, 300 at 105 C | schematic, tt |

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
worst corner, over the specified R_m (rn12 and rn32 sweep C0 after their own figure;
`signoff sim signoff/xosc.toml rn12` and `rn32` on 2026-12-25, with the sweep added).
Five times R_m holds up to a C0 of about 4.5 pF at 12 MHz and about 3.3 pF at 32 MHz.

## Layout

| Cell | Size |
|---|---|
| xosc_core | 124.5 x 185.2 um |
| xosc_reg | 185.3 x 180.5 um |

![xosc_core](xosc_core_layout.png) ![xosc_reg](xosc_reg_layout.png)

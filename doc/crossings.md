# Crossing corners

The sign-off corners pair slow transistors with high-resistance, high-capacitance passives
at 1.08 V, and fast transistors with the opposite passives at 1.32 V. The specification's
ranges also allow the crossings below, so we ran each block's shortest bench once at each
of them, outside CI. The core and the regulator were simulated from their extracted
netlists, and the mirror bank and the extractor from their schematics, as every bench
of the models configuration does.

## Corners

| Corner | Transistors | Passives (res, cap, hbt) | Supply | Temperature |
|---|---|---|---|---|
| ss_cold | ss | wcs | 1.08 V | -40 C |
| ss_cold_hv | ss | wcs | 1.32 V | -40 C |
| ff_hot_lv | ff | bcs | 1.08 V | 105 C |
| ss_bcs_cold | ss | bcs | 1.08 V | -40 C |
| ff_wcs_hot | ff | wcs | 1.32 V | 105 C |

ss_cold is also a sign-off corner. It is repeated here because the crossings are read
against it.

## Results

Every run used `signoff sim CONFIG BENCH --corner NAME` on commit 21e5074 (the later
commits up to 4fbcc0e change no netlist that these benches simulate). CONFIG is a
configuration kept in build/ and not committed. It holds the [library], [[cell]] and
[[bench]] parts of signoff/xosc.toml, the corners above and tt, and no rows, so each
figure below is set against the row named beside it, and no tool judged it. Each corner is a
[[corner]] entry with process, vdd, temp, res, cap and hbt as in the table above. The tt
column comes from `signoff sim signoff/xosc.toml BENCH --corner tt` on the same commit,
except for clkext, which was run at tt from CONFIG.

| Bench | Figure | Row | tt | ss_cold | ss_cold_hv | ff_hot_lv | ss_bcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|---|
| rn12 | rn_ratio | rn_12m | 12.25 | 10.61 | 10.87 | 12.13 | 14.42 | 10.24 |
| rn12 | i0_start_ratio | guard | 1.056 | 1.049 | 1.075 | 0.986 | 1.051 | 1.057 |
| rn32 | rn_ratio | rn_32m | 10.12 | 9.263 | 9.454 | 8.904 | 11.13 | 8.943 |
| rn32 | i0_start_ratio | guard | 1.055 | 1.048 | 1.074 | 0.978 | 1.049 | 1.057 |
| sat12 | m1_margin_mv | sat_m1_12m | 174.3 | 126.4 | 134.0 | 130.9 | 103.1 | 206.0 |
| sat12 | m2_margin_mv | sat_m2_12m | 475.3 | 539.9 | 770.4 | 226.6 | 531.0 | 448.4 |
| sat12 | v1_mv | | 288.1 | 209.2 | 211.6 | 389.7 | 236.6 | 340.5 |
| sat12 | search_err | guard | 0.066 | 0.029 | 0.039 | 0.043 | 0.004 | 0.037 |
| sat32 | m1_margin_mv | sat_m1_32m | 335.9 | 343.8 | 361.3 | 244.1 | 339.4 | 323.7 |
| sat32 | m2_margin_mv | sat_m2_32m | 314.3 | 319.6 | 540.8 | 119.3 | 297.8 | 328.2 |
| sat32 | v1_mv | | 296.6 | 220.9 | 222.5 | 386.7 | 238.1 | 352.0 |
| sat32 | search_err | guard | 0.092 | 0.070 | 0.078 | 0.014 | 0.016 | 0.018 |
| regramp | i0_ratio | regramp_start | 1.055 | 1.048 | 1.074 | 0.978 | 1.049 | 1.057 |
| reg | vds6_ut | reg_vds6 | 9.121 | 7.028 | 8.080 | 10.13 | 7.464 | 10.77 |
| reg | reg_err_pct | reg_curve | 13.95 | 5.748 | 5.369 | 16.63 | 17.87 | 9.553 |
| reg | i6start_ua | | 1.229 | 0.876 | 0.890 | 1.646 | 1.071 | 1.389 |
| reg | ampok_mv | | 222.7 | 174.5 | 163.0 | 293.4 | 181.5 | 267.9 |
| clkext | duty_pct | clkext_duty | 50.35 | 49.38 | 50.27 | 50.45 | 49.61 | 50.12 |
| clkext | trip_mv | clkext_trip | -10.60 | -22.44 | -3.525 | 1.244 | -22.44 | 26.41 |
| clkext | g_in_us | clkext_load | 2.704 | 2.489 | 2.544 | 2.754 | 2.677 | 2.593 |

start32 was also run at ss_bcs_cold. The macro powered up from a 1 us ramp, latched the
32 MHz range (range_q 1) and held a gate envelope of at least 223.0 mV over the last half
of the run. That run took 8.1 CPU minutes, and the 35 runs of the table took 79 in all.

What the crossings show:

- Every row held at every crossing except reg_curve, which misses at tt and at the
  sign-off corners too and stands in the pending list.
- The narrowest margin is M1 in the 12 MHz range at ss_bcs_cold, 103.1 mV against 100 mV.
  With bcs capacitors the loop regulates a larger swing than at ss_cold (237 against
  209 mV on the gate, 125 against 108 mV on the drain) about the same low drain DC
  (329 mV), so the drain trough comes 22 mV lower.
- Start-up margin is least in the 32 MHz range at ff_hot_lv (8.90 R_m) and highest at
  ss_bcs_cold, where bcs capacitors lower C1 and C2.
- At ff_hot_lv the low supply leaves M2 119.3 mV of margin at 32 MHz, still more than
  twice its row.

## rn32 at slow transistors, bcs passives, 1.08 V, -40 C

An earlier run of rn32 at this crossing printed no figure. Its operating
point came from ngspice's transient fallback after gmin and source stepping had failed,
and held I0 at 59.2 uA against 78.6 uA from its own guard, with XO at 216 mV below XI at
415 mV. At ss_cold the same deck read I0 84.5 uA, XO 728 mV and XI 406 mV.

That state is not a DC solution of the core. The only DC paths at XI are the
pseudo-resistor M3A, M3B from XO and the replica M8 to ground, so in DC the pseudo-resistor
must source M8's current into XI and XO must sit above XI. A gate above the drain can
only be a moment in a transient, left where the fallback stopped, and a power-up cannot
settle there. We checked this on copies of the deck that the run wrote:

- The operating point now converges by source stepping on the extracted cells and by gmin
  stepping on the schematics: I0 103.0 and 103.1 uA, XI 413 mV, XO 754 mV,
  i0_start_ratio 1.049 and 1.050.
- A transient with a 1 us supply ramp (EN and RANGE following the supply) reaches 105.8 uA
  at 10 us and 103.0 uA with XI 413 mV and XO 754 mV from 50 us to 2 ms.
- A transient started from XI at 415 mV and XO at 216 mV (.ic, released after the first
  point) is back near that state within 10 us (XI 414.5 mV, XO 711 mV, 103.4 uA) and
  holds 103.0 uA, XI 413 mV and XO 754 mV from 200 us to 2 ms.
- regramp at this crossing ends at 103.0 uA (i0_ratio 1.049), and start32 starts and
  regulates (above).
- Forced onto the fallback alone (optran 0 0 0), with or without a supply ramp, ngspice
  now stops at the first time step in the kit buffer that drives EN, so the run fails
  instead of printing from a half-settled state.

The case was therefore the solver's, and no second state of the bias loop was found. The
deck keeps its nodesets (XI 0.3 V, XO 0.7 V) and its 200 us fallback, and its printed
i0_start_ratio should be judged as a row of its own, so that a partly settled operating
point fails in the table instead of passing through rn_ratio.

## Saturation margins on extracted cells

The extracted core and regulator are flat and renumbered, so sat12 and sat32 read V_DS
and V_DSAT from copies of M1 and M2 placed in the testbench. Each copy has the drawn size,
and voltage-controlled sources drive its terminals from the nets of the real device (XI,
XO, VBP, the mirror's output and VDD), so it carries the same current without loading the
circuit. On the schematics at tt the copies and the devices themselves gave the same
margins to the last printed digit (M1 180.694 mV, M2 475.211 mV). The regulator bench
reads the slope factor of M6 from a copy in the same way. The rn benches and regramp take
R6 from a copy of its four rppd units. The layout snaps each unit to 15.35 um against
15.345 um in the schematic, a difference of 0.03 percent that the copies leave out.

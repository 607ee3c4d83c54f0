v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -500 -400 0 0 {name=p1 lab=XI}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=XO}
C {ipin.sym} -500 -320 0 0 {name=p3 lab=RQ}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=RQB}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=EN}
C {ipin.sym} -500 -200 0 0 {name=p6 lab=ENB}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=VDD}
C {iopin.sym} -500 -120 0 0 {name=p8 lab=VSS}
T {XOSC_CORE  Pierce stage, DC bias and load capacitors} -520 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M1 l=0.3u w=72u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X as=14.58p ad=13.68p ps=87.72u pd=81.12u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=XO}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=XG}
C {lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {gm 1.9 mS at 110 uA in ss_hot (IC near 0.5), 6 R_m at 32 MHz needs 1.6 mS by (4.2). L = 0.3u for its threshold, see M8} 90 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M3A l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -370 0 1 {name=l5 sig_type=std_logic lab=XG}
C {lab_pin.sym} 580 -400 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -430 0 1 {name=l7 sig_type=std_logic lab=XO}
C {lab_pin.sym} 620 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {long PMOS pseudo-resistor run saturated: carries the replica current into XG, V_D0 = V_SG, 0.59 to 0.67 V at the regulated amplitude (sat12, sign-off run of 6ac82c6). L = 20u, not 10u, lifts V_D0 by about 25 mV so M1 keeps 100 mV at 12 MHz when hot} 690 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -400 0 0 {name=M3B l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -370 0 1 {name=l9 sig_type=std_logic lab=XG}
C {lab_pin.sym} 1180 -400 0 0 {name=l10 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1220 -430 0 1 {name=l11 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1220 -400 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {second segment, on at 32 MHz, keeps the current density and V_D0 of the 12 MHz range. Its gate GB sits at XO when off, not at VDD, which left 1.9 V across its oxide at the XG troughs} 1290 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -400 0 0 {name=M8 l=0.3u w=0.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.1224p ad=0.1224p ps=1.4u pd=1.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -430 0 1 {name=l13 sig_type=std_logic lab=XG}
C {lab_pin.sym} 1780 -400 0 0 {name=l14 sig_type=std_logic lab=XG}
C {lab_pin.sym} 1820 -370 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {replica of M1 (Fig. 5.7, T5) at I0/200 (W 0.36u against 72u), pulls the gate DC down as M1 does at any amplitude. With L = 0.5u it conducted backwards at the gate troughs (-0.6 V, 105 C)} 1890 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -100 0 0 {name=C1A model=cap_cmim w=15.9e-6 l=15.9e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l17 sig_type=std_logic lab=XI}
C {lab_pin.sym} 0 -70 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {C1 at 32 MHz: 4.5 pF less pads, package, sensing loads and M1. 6 units of the 0.382 pF MIM unit (2.29 pF) that every bank uses} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 -100 0 0 {name=C1B model=cap_cmim w=15.9e-6 l=15.9e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l19 sig_type=std_logic lab=XI}
C {lab_pin.sym} 600 -70 0 1 {name=l20 sig_type=std_logic lab=N1}
T {adds 3 pF to C1 at 12 MHz: 8 units, exactly half of C2B} 690 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -100 0 0 {name=M10 l=0.13u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1p ad=7.6p ps=53.64u pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -130 0 1 {name=l21 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1180 -100 0 0 {name=l22 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 1220 -70 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {R_on 22 ohm in ss_hot: C1B adds 1.2 uS to G1 by omega^2 C^2 R_on} 1290 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -70 0 1 {name=l25 sig_type=std_logic lab=N1}
C {lab_pin.sym} 1780 -100 0 0 {name=l26 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 1820 -130 0 1 {name=l27 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1820 -100 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {holds the open bottom plate at the pin's DC at 32 MHz, so it swings about V_D0 inside the rails; pulled to VDD it peaked 1.7 V above the gate of M10 (kit limit 1.6 V). About 15 kohm at ff_hot against 0.14 uA of off leakage in M10: at 0.15/10u that leakage pulled the plate to VSS. Tied to XO instead of XI it would put 67 uS of loss across the crystal} 1890 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=C2A model=cap_cmim w=15.9e-6 l=15.9e-6 m=19 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l29 sig_type=std_logic lab=XO}
C {lab_pin.sym} 0 230 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {C2 = 2 C1 at the pins, with pads, package and M1, halves the drain swing: 19 units} 90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=C2B model=cap_cmim w=15.9e-6 l=15.9e-6 m=16 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l31 sig_type=std_logic lab=XO}
C {lab_pin.sym} 600 230 0 1 {name=l32 sig_type=std_logic lab=N2}
T {adds 6 pF to C2 at 12 MHz: 16 units} 690 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M12 l=0.13u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X as=16.7p ad=15.2p ps=96.68u pd=86.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 170 0 1 {name=l33 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1180 200 0 0 {name=l34 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 1220 230 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {R_on 11 ohm in ss_hot: C2B adds 2.4 uS to G2} 1290 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M13 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 230 0 1 {name=l37 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1780 200 0 0 {name=l38 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 1820 170 0 1 {name=l39 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1820 200 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as M11: bottom plate of C2B at the drain DC at 32 MHz, against 0.29 uA of leakage in M12} 1890 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M15 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 470 0 1 {name=l41 sig_type=std_logic lab=XO}
C {lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 530 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {sleep clamp on XO, XG follows to VSS through M8} 90 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CC model=cap_cmim w=15.9e-6 l=15.9e-6 m=14 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 1 {name=l45 sig_type=std_logic lab=XG}
C {lab_pin.sym} 0 -220 0 1 {name=l46 sig_type=std_logic lab=XC}
T {couples the pin to the gate, so the gate's DC can fall with the amplitude (to -0.15 V at ff_hot) while XI sits at the drain DC, away from the pad's diodes. 14 units (5.3 pF) against about 0.12 pF at XG keep 98 percent of the swing, and fill the bank array to 7 by 9 units. The bottom plate faces XC, on the pin's side} 90 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -250 0 0 {name=M4A l=20u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -220 0 1 {name=l47 sig_type=std_logic lab=XI}
C {lab_pin.sym} 580 -250 0 0 {name=l48 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 -280 0 1 {name=l49 sig_type=std_logic lab=XO}
C {lab_pin.sym} 620 -250 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {with M4B, holds XI at the drain DC with no DC current. A PMOS alone was subthreshold at ss_cold (XO 0.43 V at zero amplitude) and left XI 0.29 V below XO. By square-law estimate the pair gives about 2.6 uS at ff_hot, against the 5 uS of G3 in the budget} 690 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=M4B l=20u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -280 0 1 {name=l63 sig_type=std_logic lab=XO}
C {lab_pin.sym} 2380 -250 0 0 {name=l64 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2420 -220 0 1 {name=l65 sig_type=std_logic lab=XI}
C {lab_pin.sym} 2420 -250 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {NMOS half of the XI hold, on while EN is high} 2490 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=M5A l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -280 0 1 {name=l51 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1180 -250 0 0 {name=l52 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 1220 -220 0 1 {name=l53 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -250 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {GB to VSS at 32 MHz, M3B on} 1290 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -250 0 0 {name=M5B l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -220 0 1 {name=l55 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1780 -250 0 0 {name=l56 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 1820 -280 0 1 {name=l57 sig_type=std_logic lab=XO}
C {lab_pin.sym} 1820 -250 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {GB to XO at 12 MHz: M3B off with V_GS = 0} 1890 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 470 0 1 {name=l59 sig_type=std_logic lab=XI}
C {lab_pin.sym} 580 500 0 0 {name=l60 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 620 530 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {sleep clamp on XI, which M4A and M4B leave floating in sleep} 690 470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 500 0 0 {name=RS w=1e-6 l=1.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 470 0 0 {name=l67 sig_type=std_logic lab=XI}
C {lab_pin.sym} 1800 530 0 0 {name=l68 sig_type=std_logic lab=XC}
T {damps the pins' package resonance: near 2.5 GHz the gate branch (CC in series with about 0.12 pF of gate) has a reactance near 500 ohm, and R = 1/(omega C) there damps it most. 481 ohm at tt (441 ff, 524 ss). Without it the 32 MHz range grew at 2.6 GHz with C0 of 4 pF and above at ff_cold. At f0 it lags the gate by under 1 degree} 1890 470 0 0 0.2 0.2 {}

v {xschem version=3.4.4 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1020 -780 0 0 0.3 0.3 {}
C {ipin.sym} -1000 -700 0 0 {name=p1 lab=XI}
C {ipin.sym} -1000 -660 0 0 {name=p2 lab=ICLK}
C {ipin.sym} -1000 -620 0 0 {name=p3 lab=EN}
C {ipin.sym} -1000 -580 0 0 {name=p4 lab=ENB}
C {opin.sym} -850 -700 0 0 {name=p5 lab=CLKRAW}
C {iopin.sym} -850 -660 0 0 {name=p6 lab=VDD}
C {iopin.sym} -850 -620 0 0 {name=p7 lab=VSS}

T {BIAS} -840 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -300 0 0 {name=MPD
l=1u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -580 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -620 -300 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} -580 -270 0 1 {name=l3 lab=VBP}
C {lab_pin.sym} -580 -300 0 1 {name=l4 lab=VDD}
T {top-side diode at ICLK/4} -560 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -300 0 0 {name=MPS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -380 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} -420 -300 0 0 {name=l6 lab=EN}
C {lab_pin.sym} -380 -270 0 1 {name=l7 lab=VBP}
C {lab_pin.sym} -380 -300 0 1 {name=l8 lab=VDD}
T {turns the top limits off in sleep} -360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 300 0 0 {name=MND
l=1u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -780 270 0 1 {name=l9 lab=ICLK}
C {lab_pin.sym} -820 300 0 0 {name=l10 lab=ICLK}
C {lab_pin.sym} -780 330 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -780 300 0 1 {name=l12 lab=VSS}
T {ICLK diode, 0.48 V at 20 uA in ss_cold,
leaving the mirror 0.6 V at 1.08 V} -840 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 300 0 0 {name=MNM
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -580 270 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} -620 300 0 0 {name=l14 lab=ICLK}
C {lab_pin.sym} -580 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} -580 300 0 1 {name=l16 lab=VSS}
T {1:4 of MND} -560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 300 0 0 {name=MNS1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -380 270 0 1 {name=l17 lab=ICLK}
C {lab_pin.sym} -420 300 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} -380 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -380 300 0 1 {name=l20 lab=VSS}
T {turns the bottom limits off in sleep} -360 240 0 0 0.2 0.2 {}

T {REPLICA} -200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -400 0 0 {name=MP2R
l=1u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -130 -430 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} -170 -400 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} -130 -370 0 1 {name=l23 lab=SPR}
C {lab_pin.sym} -130 -400 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -200 0 0 {name=MP1R
l=1.5u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -130 -230 0 1 {name=l25 lab=SPR}
C {lab_pin.sym} -170 -200 0 0 {name=l26 lab=VR}
C {lab_pin.sym} -130 -170 0 1 {name=l27 lab=VR}
C {lab_pin.sym} -130 -200 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 200 0 0 {name=MN1R
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -130 170 0 1 {name=l29 lab=VR}
C {lab_pin.sym} -170 200 0 0 {name=l30 lab=VR}
C {lab_pin.sym} -130 230 0 1 {name=l31 lab=SNR}
C {lab_pin.sym} -130 200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 400 0 0 {name=MN2R
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} -130 370 0 1 {name=l33 lab=SNR}
C {lab_pin.sym} -170 400 0 0 {name=l34 lab=ICLK}
C {lab_pin.sym} -130 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} -130 400 0 1 {name=l36 lab=VSS}
T {copy of the input inverter with its input
tied to its output, which holds VR at the trip point} -330 -80 0 0 0.2 0.2 {}

T {INPUT INVERTER} 200 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -400 0 0 {name=MP2
l=1u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -430 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 230 -400 0 0 {name=l38 lab=VBP}
C {lab_pin.sym} 270 -370 0 1 {name=l39 lab=SP}
C {lab_pin.sym} 270 -400 0 1 {name=l40 lab=VDD}
T {top limit of 2 ICLK (8 x MPD)} 300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -200 0 0 {name=MP1
l=1.5u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.136p ad=0.136p ps=1.48u pd=1.48u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 -230 0 1 {name=l41 lab=SP}
C {lab_pin.sym} 230 -200 0 0 {name=l42 lab=G}
C {lab_pin.sym} 270 -170 0 1 {name=l43 lab=A}
C {lab_pin.sym} 270 -200 0 1 {name=l44 lab=VDD}
T {same gate area as MN1 (0.6 um2), so both edges of A
see the same channel charge. W/L puts the trip at
VDD/2 (-22 to +26 mV over the corners).} 300 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 200 0 0 {name=MN1
l=4u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 170 0 1 {name=l45 lab=A}
C {lab_pin.sym} 230 200 0 0 {name=l46 lab=G}
C {lab_pin.sym} 270 230 0 1 {name=l47 lab=SN}
C {lab_pin.sym} 270 200 0 1 {name=l48 lab=VSS}
T {Long channel, so the thresholds sum to 0.73 V at ss_cold.
The crossing current of 0.3 to 2.2 uA stays below the limits.
Cgd is small, and gm Cgd/(C8 + Cgd) of Vittoz (5.85) adds
little to the 2.2 to 3.3 uS that RB puts on XI.} 300 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=MN2
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 270 370 0 1 {name=l49 lab=SN}
C {lab_pin.sym} 230 400 0 0 {name=l50 lab=ICLK}
C {lab_pin.sym} 270 430 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 270 400 0 1 {name=l52 lab=VSS}
T {bottom limit of 2 ICLK (2 x MND)} 300 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 200 0 0 {name=MNS2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.051p ad=0.051p ps=0.98u pd=0.98u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 470 170 0 1 {name=l53 lab=A}
C {lab_pin.sym} 430 200 0 0 {name=l54 lab=ENB}
C {lab_pin.sym} 470 230 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 470 200 0 1 {name=l56 lab=VSS}
T {holds A low in sleep. Held high, A leaked
2.5 nA at tt through MN1 and the off MN2.} 430 250 0 0 0.2 0.2 {}

T {COUPLING} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 50 0 0 0 {name=RB
w=0.5e-6
l=24e-6
model=rppd
body=VSS
spiceprefix=X
b=19
m=1
}
C {lab_pin.sym} 50 -30 0 1 {name=l57 lab=VR}
C {lab_pin.sym} 50 30 0 1 {name=l58 lab=G}
T {254 kohm. R (CC + Cg) is 70 ns against 1/omega of 13 ns at 12 MHz.
A poly resistor is linear, so the sine on G leaves its mean on VR.
A long NMOS with its gate at VDD moved it by 16 to 48 mV.} -100 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CC
w=12.91e-6
l=12.91e-6
model=cap_cmim
spiceprefix=X
m=1
}
C {lab_pin.sym} 600 -30 0 1 {name=l59 lab=G}
C {lab_pin.sym} 600 30 0 1 {name=l60 lab=XI}
T {0.25 pF. 84 percent of the swing on XI reaches G,
and XI sees about 40 fF.} 620 -10 0 0 0.2 0.2 {}

T {BUFFER} 780 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP3
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 -230 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l62 lab=A}
C {lab_pin.sym} 820 -170 0 1 {name=l63 lab=B}
C {lab_pin.sym} 820 -200 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 820 170 0 1 {name=l65 lab=B}
C {lab_pin.sym} 780 200 0 0 {name=l66 lab=A}
C {lab_pin.sym} 820 230 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l68 lab=VSS}
T {small, to keep A near 5 fF. Its trip
moves the duty by 2 dV C / (I T).} 760 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1050 -200 0 0 {name=MP4
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1070 -230 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1030 -200 0 0 {name=l70 lab=B}
C {lab_pin.sym} 1070 -170 0 1 {name=l71 lab=C}
C {lab_pin.sym} 1070 -200 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -200 0 0 {name=MP5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1270 -230 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1230 -200 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 1270 -170 0 1 {name=l75 lab=C}
C {lab_pin.sym} 1270 -200 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 200 0 0 {name=MN4
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1170 170 0 1 {name=l77 lab=C}
C {lab_pin.sym} 1130 200 0 0 {name=l78 lab=B}
C {lab_pin.sym} 1170 230 0 1 {name=l79 lab=NN}
C {lab_pin.sym} 1170 200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 400 0 0 {name=MN5
l=0.13u
w=0.74u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1170 370 0 1 {name=l81 lab=NN}
C {lab_pin.sym} 1130 400 0 0 {name=l82 lab=EN}
C {lab_pin.sym} 1170 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1170 400 0 1 {name=l84 lab=VSS}
T {NAND with EN holds CLKRAW low in sleep} 1030 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=MP6
l=0.13u
w=2.24u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=0.7616p ad=0.4256p ps=5.84u pd=3u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1520 -230 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 -200 0 0 {name=l86 lab=C}
C {lab_pin.sym} 1520 -170 0 1 {name=l87 lab=CLKRAW}
C {lab_pin.sym} 1520 -200 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=MN6
l=0.13u
w=1.48u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.5032p ad=0.2812p ps=4.32u pd=2.24u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"
}
C {lab_pin.sym} 1520 170 0 1 {name=l89 lab=CLKRAW}
C {lab_pin.sym} 1480 200 0 0 {name=l90 lab=C}
C {lab_pin.sym} 1520 230 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l92 lab=VSS}
T {inv_2 strength for the clock gate
and the logic's flops, about 20 fF} 1480 250 0 0 0.2 0.2 {}

T {WIRE LOADS} -840 600 0 0 0.3 0.3 {}
T {Assumed wire loads are 3 fF on G and VR, which run across the block, 5 fF on the bias rails
and the ports, and 1 to 2 fF on local drain and source nets.} -840 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -800 730 0 0 {name=CWG model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -800 700 0 1 {name=l93 lab=G}
C {lab_pin.sym} -800 760 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -650 730 0 0 {name=CWVR model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} -650 700 0 1 {name=l95 lab=VR}
C {lab_pin.sym} -650 760 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -500 730 0 0 {name=CWA model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -500 700 0 1 {name=l97 lab=A}
C {lab_pin.sym} -500 760 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -350 730 0 0 {name=CWB model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -350 700 0 1 {name=l99 lab=B}
C {lab_pin.sym} -350 760 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -200 730 0 0 {name=CWC model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} -200 700 0 1 {name=l101 lab=C}
C {lab_pin.sym} -200 760 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -50 730 0 0 {name=CWSP model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -50 700 0 1 {name=l103 lab=SP}
C {lab_pin.sym} -50 760 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 730 0 0 {name=CWSN model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 100 700 0 1 {name=l105 lab=SN}
C {lab_pin.sym} 100 760 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 250 730 0 0 {name=CWSPR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 250 700 0 1 {name=l107 lab=SPR}
C {lab_pin.sym} 250 760 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 730 0 0 {name=CWSNR model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 400 700 0 1 {name=l109 lab=SNR}
C {lab_pin.sym} 400 760 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 730 0 0 {name=CWNN model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 550 700 0 1 {name=l111 lab=NN}
C {lab_pin.sym} 550 760 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 730 0 0 {name=CWVBP model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 700 0 1 {name=l113 lab=VBP}
C {lab_pin.sym} 700 760 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 850 730 0 0 {name=CWICLK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 850 700 0 1 {name=l115 lab=ICLK}
C {lab_pin.sym} 850 760 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1000 730 0 0 {name=CWCLK model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1000 700 0 1 {name=l117 lab=CLKRAW}
C {lab_pin.sym} 1000 760 0 1 {name=l118 lab=VSS}

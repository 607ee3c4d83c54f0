v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=XI}
C {ipin.sym} -400 40 0 0 {name=p2 lab=EN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ENB}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VBP}
C {opin.sym} -400 160 0 0 {name=p5 lab=AMPOK}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {opin.sym} -400 280 0 0 {name=p8 lab=SUR}
T {MAIN CELL} 0 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M6 w=24u l=1.5u ng=6 m=1 as=5.76p ad=4.56p ps=34.88u pd=26.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=D6}
C {lab_pin.sym} -20 0 0 1 {name=l2 sig_type=std_logic lab=G6}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=S0}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {W/L 16: IC6start about 0.08 at tt (5.57); 6 fingers} 40 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=M6C w=32u l=0.5u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 190 0 0 {name=l5 sig_type=std_logic lab=N7}
C {lab_pin.sym} -20 220 0 1 {name=l6 sig_type=std_logic lab=N7}
C {lab_pin.sym} 20 250 0 0 {name=l7 sig_type=std_logic lab=D6}
C {lab_pin.sym} 20 220 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {diode cascode, wide: V_DS6 = level shift, threshold cancels} 40 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 440 0 0 {name=M8A w=384u l=1.5u ng=96 m=1 as=74.16p ad=72.96p ps=429.1u pd=420.5u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 410 0 0 {name=l9 sig_type=std_logic lab=D8A}
C {lab_pin.sym} -20 440 0 1 {name=l10 sig_type=std_logic lab=G8}
C {lab_pin.sym} 20 470 0 0 {name=l11 sig_type=std_logic lab=S8}
C {lab_pin.sym} 20 440 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {K_w = 16 by width (5.43), half of M8, drain to VBI} 40 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=M8B w=384u l=1.5u ng=96 m=1 as=74.16p ad=72.96p ps=429.1u pd=420.5u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 630 0 0 {name=l13 sig_type=std_logic lab=D8B}
C {lab_pin.sym} -20 660 0 1 {name=l14 sig_type=std_logic lab=G8}
C {lab_pin.sym} 20 690 0 0 {name=l15 sig_type=std_logic lab=S8}
C {lab_pin.sym} 20 660 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {other half of M8, drain to VBP} 40 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 880 0 0 {name=M8CA w=32u l=0.5u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 850 0 0 {name=l17 sig_type=std_logic lab=VBI}
C {lab_pin.sym} -20 880 0 1 {name=l18 sig_type=std_logic lab=N7}
C {lab_pin.sym} 20 910 0 0 {name=l19 sig_type=std_logic lab=D8A}
C {lab_pin.sym} 20 880 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {cascode, same as M6C: holds V_DS8} 40 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M8CB w=32u l=0.5u ng=4 m=1 as=8.48p ad=6.08p ps=50.12u pd=33.52u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1070 0 0 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 1100 0 1 {name=l22 sig_type=std_logic lab=N7}
C {lab_pin.sym} 20 1130 0 0 {name=l23 sig_type=std_logic lab=D8B}
C {lab_pin.sym} 20 1100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {cascode, same as M6C: holds V_DS8} 40 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1540 0 0 {name=M9I w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1510 0 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1540 0 1 {name=l28 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 20 1570 0 0 {name=l29 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 20 1540 0 0 {name=l30 sig_type=std_logic lab=VDD}
T {internal diode: keeps VBP out of the positive loop} 40 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M7 w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 0 0 1 {name=l32 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 440 30 0 0 {name=l33 sig_type=std_logic lab=N7}
C {lab_pin.sym} 440 0 0 0 {name=l34 sig_type=std_logic lab=VDD}
T {1:1 with M9I} 460 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 220 0 0 {name=M9 w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 190 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 220 0 1 {name=l36 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 250 0 0 {name=l37 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 440 220 0 0 {name=l38 sig_type=std_logic lab=VDD}
T {mirror unit on VBP, carries one branch current} 460 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 440 0 0 {name=MLSP w=2u l=12u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 410 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 440 0 1 {name=l40 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 440 470 0 0 {name=l41 sig_type=std_logic lab=N7}
C {lab_pin.sym} 440 440 0 0 {name=l42 sig_type=std_logic lab=VDD}
T {level-shift current from the replica} 460 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 660 0 0 {name=RLS w=0.5e-6 l=3697e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 630 0 0 {name=l43 sig_type=std_logic lab=N7}
C {lab_pin.sym} 420 690 0 0 {name=l44 sig_type=std_logic lab=VG}
T {0.3 V PTAT level shift N7 to VG} 460 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 880 0 0 {name=MLSN w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 440 850 0 0 {name=l45 sig_type=std_logic lab=VG}
C {lab_pin.sym} 400 880 0 1 {name=l46 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 440 910 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 440 880 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {matching level-shift sink} 460 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 420 1100 0 0 {name=R4 w=0.5e-6 l=194.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1070 0 0 {name=l49 sig_type=std_logic lab=VG}
C {lab_pin.sym} 420 1130 0 0 {name=l50 sig_type=std_logic lab=G6}
T {gate bias; R4 C_a 0.13 us, 0.5 % loss at 12 MHz} 460 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1320 0 0 {name=CB model=cap_cmim w=23.09e-6 l=23.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1290 0 0 {name=l51 sig_type=std_logic lab=G6}
C {lab_pin.sym} 420 1350 0 0 {name=l52 sig_type=std_logic lab=N7}
T {carries the local loop past R4; G6 on the top plate, which the bottom plate shields} 460 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 420 1540 0 0 {name=C4 model=cap_cmim w=18.8e-6 l=18.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 1510 0 0 {name=l53 sig_type=std_logic lab=G6}
C {lab_pin.sym} 420 1570 0 0 {name=l54 sig_type=std_logic lab=XI}
T {attenuator top, about 0.33 with C7, CB and the gate; 0.53 pF centres V1 in 200 to 400 mV over the corners; G6 on the top plate} 460 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C7 model=cap_cmim w=12.91e-6 l=12.91e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l55 sig_type=std_logic lab=G6}
C {lab_pin.sym} 840 30 0 0 {name=l56 sig_type=std_logic lab=VSS}
T {attenuator bottom} 880 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 840 220 0 0 {name=R5 w=0.5e-6 l=194.3e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 190 0 0 {name=l57 sig_type=std_logic lab=VG}
C {lab_pin.sym} 840 250 0 0 {name=l58 sig_type=std_logic lab=G8}
T {with C5: filter on M8 gate, 50 ns} 880 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 440 0 0 {name=C5 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 410 0 0 {name=l59 sig_type=std_logic lab=G8}
C {lab_pin.sym} 840 470 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {filter on M8 gate} 880 480 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 660 0 0 {name=C6 model=cap_cmim w=23.09e-6 l=23.09e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 630 0 0 {name=l61 sig_type=std_logic lab=N7}
C {lab_pin.sym} 840 690 0 0 {name=l62 sig_type=std_logic lab=VSS}
T {local loop compensation on N7} 880 700 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 880 0 0 {name=CD6 model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 850 0 0 {name=l63 sig_type=std_logic lab=D6}
C {lab_pin.sym} 840 910 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {smooths D6 over the cycle} 880 920 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 840 1100 0 0 {name=CVG model=cap_cmim w=18.26e-6 l=18.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 840 1070 0 0 {name=l65 sig_type=std_logic lab=VG}
C {lab_pin.sym} 840 1130 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {keeps the carrier off VG} 880 1140 0 0 0.15 0.15 {}
T {REPLICA} 1260 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=M6R w=12u l=1.5u ng=3 m=1 as=2.88p ad=2.88p ps=17.44u pd=17.44u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 -30 0 0 {name=l67 sig_type=std_logic lab=N7R}
C {lab_pin.sym} 1240 0 0 1 {name=l68 sig_type=std_logic lab=N7R}
C {lab_pin.sym} 1280 30 0 0 {name=l69 sig_type=std_logic lab=S0}
C {lab_pin.sym} 1280 0 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {replica at half current, no AC input} 1300 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 220 0 0 {name=M8R w=192u l=1.5u ng=48 m=1 as=37.68p ad=36.48p ps=218.8u pd=210.2u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 190 0 0 {name=l71 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 1240 220 0 1 {name=l72 sig_type=std_logic lab=N7R}
C {lab_pin.sym} 1280 250 0 0 {name=l73 sig_type=std_logic lab=S8R}
C {lab_pin.sym} 1280 220 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {replica, K_w = 16} 1300 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 660 0 0 {name=M9R w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 630 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 660 0 1 {name=l78 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 1280 690 0 0 {name=l79 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 1280 660 0 0 {name=l80 sig_type=std_logic lab=VDD}
T {replica diode} 1300 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 880 0 0 {name=M7R w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1280 850 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 880 0 1 {name=l82 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 1280 910 0 0 {name=l83 sig_type=std_logic lab=N7R}
C {lab_pin.sym} 1280 880 0 0 {name=l84 sig_type=std_logic lab=VDD}
T {replica 1:1 mirror} 1300 920 0 0 0.15 0.15 {}
T {BIAS} 1680 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=MBP w=2u l=12u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 0 0 1 {name=l86 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 1700 30 0 0 {name=l87 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1700 0 0 0 {name=l88 sig_type=std_logic lab=VDD}
T {bias copy for the level-shift sink} 1720 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 220 0 0 {name=MB1 w=1u l=16u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 190 0 0 {name=l89 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1660 220 0 1 {name=l90 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 1700 250 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 220 0 0 {name=l92 sig_type=std_logic lab=VSS}
T {bias diode, long for output resistance} 1720 260 0 0 0.15 0.15 {}
T {SOURCE LIFT} 2100 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R0 w=0.5e-6 l=248.8e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l93 sig_type=std_logic lab=S0}
C {lab_pin.sym} 2100 30 0 0 {name=l94 sig_type=std_logic lab=NF}
T {source lift: 0.16 V at tt from the replica} 2140 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 220 0 0 {name=MFT w=8u l=0.5u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 190 0 0 {name=l95 sig_type=std_logic lab=NF}
C {lab_pin.sym} 2080 220 0 1 {name=l96 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2120 250 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 220 0 0 {name=l98 sig_type=std_logic lab=VSS}
T {footer: opens the lift in sleep} 2140 260 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2100 440 0 0 {name=CS0 model=cap_cmim w=44.72e-6 l=44.72e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 410 0 0 {name=l99 sig_type=std_logic lab=S0}
C {lab_pin.sym} 2100 470 0 0 {name=l100 sig_type=std_logic lab=VSS}
T {AC ground for the lifted sources} 2140 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 660 0 0 {name=MKP w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 630 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 660 0 1 {name=l102 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 2120 690 0 0 {name=l103 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2120 660 0 0 {name=l104 sig_type=std_logic lab=VDD}
T {copy of the branch current} 2140 700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 880 0 0 {name=MKD w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 850 0 0 {name=l105 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2080 880 0 1 {name=l106 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2120 910 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 880 0 0 {name=l108 sig_type=std_logic lab=VSS}
T {diode for the lift sink} 2140 920 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1100 0 0 {name=MSK w=12u l=4u ng=3 m=1 as=2.88p ad=2.88p ps=17.44u pd=17.44u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 1070 0 0 {name=l109 sig_type=std_logic lab=S0}
C {lab_pin.sym} 2080 1100 0 1 {name=l110 sig_type=std_logic lab=VK}
C {lab_pin.sym} 2120 1130 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1100 0 0 {name=l112 sig_type=std_logic lab=VSS}
T {removes the main cell current from R0} 2140 1140 0 0 0.15 0.15 {}
T {START-UP, MAIN} 2520 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 0 0 0 {name=MS2 w=2u l=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 -30 0 0 {name=l113 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 0 0 1 {name=l114 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 2540 30 0 0 {name=l115 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2540 0 0 0 {name=l116 sig_type=std_logic lab=VDD}
T {senses current in M8B, not the kick} 2560 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 220 0 0 {name=MSD w=0.15u l=20u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 190 0 0 {name=l117 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2500 220 0 1 {name=l118 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 2540 250 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 220 0 0 {name=l120 sig_type=std_logic lab=VSS}
T {weak pull-down, a 25th of the replica current: the zero-current state reads as dead, a cut at high amplitude does not} 2560 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2520 440 0 0 {name=MSIP w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 410 0 0 {name=l121 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2500 440 0 1 {name=l122 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2540 470 0 0 {name=l123 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 2540 440 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 660 0 0 {name=MSIN w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 630 0 0 {name=l125 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 2500 660 0 1 {name=l126 sig_type=std_logic lab=SU}
C {lab_pin.sym} 2540 690 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 660 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2520 880 0 0 {name=MS1 w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2540 850 0 0 {name=l129 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 2500 880 0 1 {name=l130 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 2540 910 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2540 880 0 0 {name=l132 sig_type=std_logic lab=VSS}
T {start-up kick on VBI, off once SU is high} 2560 920 0 0 0.15 0.15 {}
T {START-UP, REPLICA} 2940 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 0 0 0 {name=MS2R w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 -30 0 0 {name=l133 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 0 0 1 {name=l134 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 2960 30 0 0 {name=l135 sig_type=std_logic lab=SUR}
C {lab_pin.sym} 2960 0 0 0 {name=l136 sig_type=std_logic lab=VDD}
T {senses that the replica runs} 2980 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 220 0 0 {name=MSDR w=0.15u l=50u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 190 0 0 {name=l137 sig_type=std_logic lab=SUR}
C {lab_pin.sym} 2920 220 0 1 {name=l138 sig_type=std_logic lab=EN}
C {lab_pin.sym} 2960 250 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 220 0 0 {name=l140 sig_type=std_logic lab=VSS}
T {long pull-down, about 0.4 uA} 2980 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2940 440 0 0 {name=MSIPR w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 410 0 0 {name=l141 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2920 440 0 1 {name=l142 sig_type=std_logic lab=SUR}
C {lab_pin.sym} 2960 470 0 0 {name=l143 sig_type=std_logic lab=SURB}
C {lab_pin.sym} 2960 440 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 660 0 0 {name=MSINR w=0.5u l=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 630 0 0 {name=l145 sig_type=std_logic lab=SURB}
C {lab_pin.sym} 2920 660 0 1 {name=l146 sig_type=std_logic lab=SUR}
C {lab_pin.sym} 2960 690 0 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 660 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2940 880 0 0 {name=MS1R w=0.15u l=4u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2960 850 0 0 {name=l149 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 2920 880 0 1 {name=l150 sig_type=std_logic lab=SURB}
C {lab_pin.sym} 2960 910 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2960 880 0 0 {name=l152 sig_type=std_logic lab=VSS}
T {start-up kick on VBR} 2980 920 0 0 0.15 0.15 {}
T {SLEEP} 3360 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=MZ1 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 -30 0 0 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 0 0 1 {name=l154 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3380 30 0 0 {name=l155 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 3380 0 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 220 0 0 {name=MZ8 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 190 0 0 {name=l157 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 220 0 1 {name=l158 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3380 250 0 0 {name=l159 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 3380 220 0 0 {name=l160 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 440 0 0 {name=MZ2 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 410 0 0 {name=l161 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 440 0 1 {name=l162 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3380 470 0 0 {name=l163 sig_type=std_logic lab=VBR}
C {lab_pin.sym} 3380 440 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 660 0 0 {name=MZ3 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 630 0 0 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 660 0 1 {name=l166 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3380 690 0 0 {name=l167 sig_type=std_logic lab=SU}
C {lab_pin.sym} 3380 660 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 880 0 0 {name=MZ4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 850 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3340 880 0 1 {name=l170 sig_type=std_logic lab=EN}
C {lab_pin.sym} 3380 910 0 0 {name=l171 sig_type=std_logic lab=SUR}
C {lab_pin.sym} 3380 880 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1100 0 0 {name=MZ5 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 1070 0 0 {name=l173 sig_type=std_logic lab=VG}
C {lab_pin.sym} 3340 1100 0 1 {name=l174 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3380 1130 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 1100 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1320 0 0 {name=MZ6 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 1290 0 0 {name=l177 sig_type=std_logic lab=N7R}
C {lab_pin.sym} 3340 1320 0 1 {name=l178 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3380 1350 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 1320 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1540 0 0 {name=MZ7 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 1510 0 0 {name=l181 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3340 1540 0 1 {name=l182 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3380 1570 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3380 1540 0 0 {name=l184 sig_type=std_logic lab=VSS}
T {AMPLITUDE GOOD} 3780 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 0 0 0 {name=MCA w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3800 -30 0 0 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3760 0 0 1 {name=l186 sig_type=std_logic lab=VBI}
C {lab_pin.sym} 3800 30 0 0 {name=l187 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3800 0 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {half of the main current} 3820 40 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 220 0 0 {name=MCB w=1.5u l=16u ng=1 m=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3800 190 0 0 {name=l189 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3760 220 0 1 {name=l190 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 3800 250 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3800 220 0 0 {name=l192 sig_type=std_logic lab=VSS}
T {half of the replica current, scaled} 3820 260 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 440 0 0 {name=MCH w=0.15u l=16u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3800 410 0 0 {name=l193 sig_type=std_logic lab=CH}
C {lab_pin.sym} 3760 440 0 1 {name=l194 sig_type=std_logic lab=VNB}
C {lab_pin.sym} 3800 470 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3800 440 0 0 {name=l196 sig_type=std_logic lab=VSS}
T {hysteresis, about 10 percent} 3820 480 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 660 0 0 {name=MCS w=0.15u l=0.13u ng=1 m=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3800 630 0 0 {name=l197 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3760 660 0 1 {name=l198 sig_type=std_logic lab=AMPOK}
C {lab_pin.sym} 3800 690 0 0 {name=l199 sig_type=std_logic lab=CH}
C {lab_pin.sym} 3800 660 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 880 0 0 {name=MN1 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3800 850 0 0 {name=l201 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3760 880 0 1 {name=l202 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3800 910 0 0 {name=l203 sig_type=std_logic lab=O1}
C {lab_pin.sym} 3800 880 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1100 0 0 {name=MN2 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3800 1070 0 0 {name=l205 sig_type=std_logic lab=O1}
C {lab_pin.sym} 3760 1100 0 1 {name=l206 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 3800 1130 0 0 {name=l207 sig_type=std_logic lab=O2}
C {lab_pin.sym} 3800 1100 0 0 {name=l208 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3780 1320 0 0 {name=MN3 w=1u l=0.13u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3800 1290 0 0 {name=l209 sig_type=std_logic lab=O2}
C {lab_pin.sym} 3760 1320 0 1 {name=l210 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 3800 1350 0 0 {name=l211 sig_type=std_logic lab=AMPOK}
C {lab_pin.sym} 3800 1320 0 0 {name=l212 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3780 1540 0 0 {name=MN4 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3800 1510 0 0 {name=l213 sig_type=std_logic lab=AMPOK}
C {lab_pin.sym} 3760 1540 0 1 {name=l214 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 3800 1570 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3800 1540 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MN5 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -30 0 0 {name=l217 sig_type=std_logic lab=AMPOK}
C {lab_pin.sym} 4180 0 0 1 {name=l218 sig_type=std_logic lab=SUB}
C {lab_pin.sym} 4220 30 0 0 {name=l219 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 0 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 220 0 0 {name=MN6 w=0.5u l=0.13u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 190 0 0 {name=l221 sig_type=std_logic lab=AMPOK}
C {lab_pin.sym} 4180 220 0 1 {name=l222 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 4220 250 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4220 220 0 0 {name=l224 sig_type=std_logic lab=VSS}
T {R6 AND R6R} 4620 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 4620 0 0 0 {name=R6_1 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 -30 0 0 {name=l301 sig_type=std_logic lab=S8}
C {lab_pin.sym} 4620 30 0 0 {name=l302 sig_type=std_logic lab=N6_1}
T {U_T ln16 / (2 x 1.25u) from (5.45), two halves; 4 equal stripes with their contacts, as one of 62.2u} 4660 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4620 220 0 0 {name=R6_2 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 190 0 0 {name=l303 sig_type=std_logic lab=N6_1}
C {lab_pin.sym} 4620 250 0 0 {name=l304 sig_type=std_logic lab=N6_2}
T {unit of R6, interleaved with R6R} 4660 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4620 440 0 0 {name=R6_3 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 410 0 0 {name=l305 sig_type=std_logic lab=N6_2}
C {lab_pin.sym} 4620 470 0 0 {name=l306 sig_type=std_logic lab=N6_3}
T {unit of R6, interleaved with R6R} 4660 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4620 660 0 0 {name=R6_4 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4620 630 0 0 {name=l307 sig_type=std_logic lab=N6_3}
C {lab_pin.sym} 4620 690 0 0 {name=l308 sig_type=std_logic lab=S0}
T {unit of R6, interleaved with R6R} 4660 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 0 0 0 {name=R6R_1 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -30 0 0 {name=l309 sig_type=std_logic lab=S8R}
C {lab_pin.sym} 5040 30 0 0 {name=l310 sig_type=std_logic lab=N6R_1}
T {4 x R6: replica at half of I6start; 16 units equal to those of R6} 5080 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 220 0 0 {name=R6R_2 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 190 0 0 {name=l311 sig_type=std_logic lab=N6R_1}
C {lab_pin.sym} 5040 250 0 0 {name=l312 sig_type=std_logic lab=N6R_2}
T {unit of R6R} 5080 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 440 0 0 {name=R6R_3 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 410 0 0 {name=l313 sig_type=std_logic lab=N6R_2}
C {lab_pin.sym} 5040 470 0 0 {name=l314 sig_type=std_logic lab=N6R_3}
T {unit of R6R} 5080 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 660 0 0 {name=R6R_4 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 630 0 0 {name=l315 sig_type=std_logic lab=N6R_3}
C {lab_pin.sym} 5040 690 0 0 {name=l316 sig_type=std_logic lab=N6R_4}
T {unit of R6R} 5080 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 880 0 0 {name=R6R_5 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 850 0 0 {name=l317 sig_type=std_logic lab=N6R_4}
C {lab_pin.sym} 5040 910 0 0 {name=l318 sig_type=std_logic lab=N6R_5}
T {unit of R6R} 5080 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 1100 0 0 {name=R6R_6 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 1070 0 0 {name=l319 sig_type=std_logic lab=N6R_5}
C {lab_pin.sym} 5040 1130 0 0 {name=l320 sig_type=std_logic lab=N6R_6}
T {unit of R6R} 5080 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 1320 0 0 {name=R6R_7 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 1290 0 0 {name=l321 sig_type=std_logic lab=N6R_6}
C {lab_pin.sym} 5040 1350 0 0 {name=l322 sig_type=std_logic lab=N6R_7}
T {unit of R6R} 5080 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5040 1540 0 0 {name=R6R_8 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 1510 0 0 {name=l323 sig_type=std_logic lab=N6R_7}
C {lab_pin.sym} 5040 1570 0 0 {name=l324 sig_type=std_logic lab=N6R_8}
T {unit of R6R} 5080 1580 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 0 0 0 {name=R6R_9 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 -30 0 0 {name=l325 sig_type=std_logic lab=N6R_8}
C {lab_pin.sym} 5460 30 0 0 {name=l326 sig_type=std_logic lab=N6R_9}
T {unit of R6R} 5500 40 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 220 0 0 {name=R6R_10 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 190 0 0 {name=l327 sig_type=std_logic lab=N6R_9}
C {lab_pin.sym} 5460 250 0 0 {name=l328 sig_type=std_logic lab=N6R_10}
T {unit of R6R} 5500 260 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 440 0 0 {name=R6R_11 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 410 0 0 {name=l329 sig_type=std_logic lab=N6R_10}
C {lab_pin.sym} 5460 470 0 0 {name=l330 sig_type=std_logic lab=N6R_11}
T {unit of R6R} 5500 480 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 660 0 0 {name=R6R_12 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 630 0 0 {name=l331 sig_type=std_logic lab=N6R_11}
C {lab_pin.sym} 5460 690 0 0 {name=l332 sig_type=std_logic lab=N6R_12}
T {unit of R6R} 5500 700 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 880 0 0 {name=R6R_13 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 850 0 0 {name=l333 sig_type=std_logic lab=N6R_12}
C {lab_pin.sym} 5460 910 0 0 {name=l334 sig_type=std_logic lab=N6R_13}
T {unit of R6R} 5500 920 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 1100 0 0 {name=R6R_14 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 1070 0 0 {name=l335 sig_type=std_logic lab=N6R_13}
C {lab_pin.sym} 5460 1130 0 0 {name=l336 sig_type=std_logic lab=N6R_14}
T {unit of R6R} 5500 1140 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 1320 0 0 {name=R6R_15 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 1290 0 0 {name=l337 sig_type=std_logic lab=N6R_14}
C {lab_pin.sym} 5460 1350 0 0 {name=l338 sig_type=std_logic lab=N6R_15}
T {unit of R6R} 5500 1360 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 5460 1540 0 0 {name=R6R_16 w=0.5e-6 l=15.345e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5460 1510 0 0 {name=l339 sig_type=std_logic lab=N6R_15}
C {lab_pin.sym} 5460 1570 0 0 {name=l340 sig_type=std_logic lab=S0}
T {unit of R6R} 5500 1580 0 0 0.15 0.15 {}

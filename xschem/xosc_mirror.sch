v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -500 -400 0 0 {name=p1 lab=VBP}
C {iopin.sym} -500 -360 0 0 {name=p2 lab=XO}
C {opin.sym} -500 -320 0 0 {name=p3 lab=ICLK}
C {ipin.sym} -500 -280 0 0 {name=p4 lab=RQ}
C {ipin.sym} -500 -240 0 0 {name=p5 lab=RQB}
C {iopin.sym} -500 -200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -500 -160 0 0 {name=p7 lab=VSS}
T {XOSC_MIRROR  copies of the regulator diode M9 (sg13_lv_pmos 2u/2u)} -520 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M2A l=2u w=104u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X as=20.36p ad=19.76p ps=128.4u pd=123.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -370 0 1 {name=l1 sig_type=std_logic lab=XO}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -430 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {52 units: I0 = 52 x 1.25 uA = 65 uA at start-up in both ranges} 90 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -400 0 0 {name=M2B l=2u w=96u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X as=18.84p ad=18.24p ps=118.8u pd=114.2u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -370 0 1 {name=l5 sig_type=std_logic lab=XO}
C {lab_pin.sym} 580 -400 0 0 {name=l6 sig_type=std_logic lab=G32}
C {lab_pin.sym} 620 -430 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -400 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {48 more units at 32 MHz (125 uA), switched by the gate so XO sees no series switch} 690 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M20A l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -70 0 1 {name=l9 sig_type=std_logic lab=ICLK}
C {lab_pin.sym} -20 -100 0 0 {name=l10 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 20 -130 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -100 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {ICLK, 8 units} 90 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M20B l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -70 0 1 {name=l13 sig_type=std_logic lab=ICLK}
C {lab_pin.sym} 580 -100 0 0 {name=l14 sig_type=std_logic lab=G32}
C {lab_pin.sym} 620 -130 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {8 more units at 32 MHz} 690 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=VBP}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=G32}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {transmission gate VBP to G32 at 32 MHz} 90 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 230 0 1 {name=l21 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 580 200 0 0 {name=l22 sig_type=std_logic lab=RQB}
C {lab_pin.sym} 620 170 0 1 {name=l23 sig_type=std_logic lab=G32}
C {lab_pin.sym} 620 200 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {transmission gate, PMOS half} 690 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=1 as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 230 0 1 {name=l25 sig_type=std_logic lab=G32}
C {lab_pin.sym} 1180 200 0 0 {name=l26 sig_type=std_logic lab=RQ}
C {lab_pin.sym} 1220 170 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 200 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {pulls G32 to VDD at 12 MHz} 1290 170 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 500 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {lab_pin.sym} 0 530 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 200 500 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l31 sig_type=std_logic lab=G32}
C {lab_pin.sym} 200 530 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 500 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=l33 sig_type=std_logic lab=XO}
C {lab_pin.sym} 400 530 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 500 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l35 sig_type=std_logic lab=ICLK}
C {lab_pin.sym} 600 530 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {VBP and G32 run along 60 and 56 gate fingers (20 fF each), XO along the drain strap (30 fF), ICLK to the extractor (10 fF)} 0 560 0 0 0.2 0.2 {}

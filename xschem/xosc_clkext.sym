v {xschem version=3.4.4 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 120 -80 120 80 {}
L 4 120 80 -120 80 {}
L 4 -120 80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 20 -120 20 {}
L 4 120 -20 140 -20 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=XI dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=ICLK dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=EN dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=ENB dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=CLKRAW dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@symname} -60 -15 0 0 0.3 0.3 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
T {XI} -115 -68 0 0 0.2 0.2 {}
T {ICLK} -115 -48 0 0 0.2 0.2 {}
T {EN} -115 -8 0 0 0.2 0.2 {}
T {ENB} -115 12 0 0 0.2 0.2 {}
T {CLKRAW} 115 -28 0 1 0.2 0.2 {}
T {VDD} 5 -78 0 0 0.2 0.2 {}
T {VSS} 5 62 0 0 0.2 0.2 {}

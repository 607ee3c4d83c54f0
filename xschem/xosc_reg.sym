v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -170 100 -170 {}
L 4 100 -170 100 170 {}
L 4 100 170 -100 170 {}
L 4 -100 170 -100 -170 {}
L 7 -140 -100 -100 -100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=XI dir=in sim_pinnumber=1}
T {XI} -95 -106 0 0 0.2 0.2 {}
L 7 -140 -40 -100 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=EN dir=in sim_pinnumber=2}
T {EN} -95 -46 0 0 0.2 0.2 {}
L 7 -140 20 -100 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=ENB dir=in sim_pinnumber=3}
T {ENB} -95 14 0 0 0.2 0.2 {}
L 7 100 -100 140 -100 {}
B 5 137.5 -102.5 142.5 -97.5 {name=VBP dir=inout sim_pinnumber=4}
T {VBP} 95 -106 0 1 0.2 0.2 {}
L 7 100 -40 140 -40 {}
B 5 137.5 -42.5 142.5 -37.5 {name=AMPOK dir=out sim_pinnumber=5}
T {AMPOK} 95 -46 0 1 0.2 0.2 {}
L 7 100 20 140 20 {}
B 5 137.5 17.5 142.5 22.5 {name=SUR dir=out sim_pinnumber=6}
T {SUR} 95 14 0 1 0.2 0.2 {}
L 7 0 -170 0 -210 {}
B 5 -2.5 -212.5 2.5 -207.5 {name=VDD dir=inout sim_pinnumber=7}
T {VDD} 5 -165 0 0 0.2 0.2 {}
L 7 0 170 0 210 {}
B 5 -2.5 207.5 2.5 212.5 {name=VSS dir=inout sim_pinnumber=8}
T {VSS} 5 145 0 0 0.2 0.2 {}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} -60 10 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 80 -20 80 280 {}
L 4 80 280 -80 280 {}
L 4 -80 280 -80 -20 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VBP dir=in sim_pinnumber=1}
T {VBP} -75 4 0 0 0.2 0.2 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=XO dir=inout sim_pinnumber=2}
T {XO} -75 44 0 0 0.2 0.2 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=ICLK dir=out sim_pinnumber=3}
T {ICLK} -75 84 0 0 0.2 0.2 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=RQ dir=in sim_pinnumber=4}
T {RQ} -75 124 0 0 0.2 0.2 {}
L 7 -100 170 -80 170 {}
B 5 -102.5 167.5 -97.5 172.5 {name=RQB dir=in sim_pinnumber=5}
T {RQB} -75 164 0 0 0.2 0.2 {}
L 7 -100 210 -80 210 {}
B 5 -102.5 207.5 -97.5 212.5 {name=VDD dir=inout sim_pinnumber=6}
T {VDD} -75 204 0 0 0.2 0.2 {}
L 7 -100 250 -80 250 {}
B 5 -102.5 247.5 -97.5 252.5 {name=VSS dir=inout sim_pinnumber=7}
T {VSS} -75 244 0 0 0.2 0.2 {}
T {xosc_mirror} -80 -45 0 0 0.25 0.25 {}
T {@name} -80 285 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 160 -60 160 -60 -20 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
T {CLK} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=in}
T {D} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=WE dir=in}
T {WE} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=BL dir=inout}
T {BL} -55 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=BLB dir=inout}
T {BLB} -55 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=VDD dir=inout}
T {VDD} -55 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VSS dir=inout}
T {VSS} -55 114 0 0 0.2 0.2 {}
T {@symname} -40 -45 0 0 0.25 0.25 {}
T {@name} -40 165 0 0 0.2 0.2 {}

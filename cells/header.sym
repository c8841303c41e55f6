v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 -120 -40 -100 -40 {}
L 4 120 -40 100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 0 80 0 100 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VDD dir=inout}
B 5 117.5 -42.5 122.5 -37.5 {name=VDDA dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=STRESS dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VREF dir=in}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {VDD} -95 -48 0 0 0.2 0.2 {}
T {VDDA} 60 -48 0 0 0.2 0.2 {}
T {STRESS} -95 -8 0 0 0.2 0.2 {}
T {VREF} -95 32 0 0 0.2 0.2 {}
T {VSS} -12 60 0 0 0.2 0.2 {}
T {@symname} -40 -70 0 0 0.25 0.25 {}
T {@name} -40 90 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VSS dir=inout}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VDD dir=inout}
T {VSS} 95 -26 0 1 0.2 0.2 {}
T {VDD} 95 14 0 1 0.2 0.2 {}
T {@symname} -90 45 0 0 0.3 0.3 {}
T {@name} -90 -65 0 0 0.2 0.2 {}

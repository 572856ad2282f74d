v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 20 100 20 {}
L 4 -100 -20 -100 20 {}
L 4 100 -20 100 20 {}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VDD dir=inout}
T {VDD} 95 -6 0 1 0.2 0.2 {}
T {@symname} -90 25 0 0 0.3 0.3 {}
T {@name} -90 -45 0 0 0.2 0.2 {}

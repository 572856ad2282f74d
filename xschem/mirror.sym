v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VBN dir=in}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VBC dir=out}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=VSS dir=inout}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VDD dir=inout}
T {VBN} -95 -46 0 0 0.2 0.2 {}
T {VBC} 95 -46 0 1 0.2 0.2 {}
T {VSS} 95 -6 0 1 0.2 0.2 {}
T {VDD} 95 34 0 1 0.2 0.2 {}
T {@symname} -90 65 0 0 0.3 0.3 {}
T {@name} -90 -85 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 7 -120 -100 -100 -100 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=G dir=in}
L 7 120 -100 100 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=D1 dir=inout}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=D2 dir=inout}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=D3 dir=inout}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=D4 dir=inout}
L 7 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=VSS dir=inout}
L 7 120 100 100 100 {}
B 5 117.5 97.5 122.5 102.5 {name=VDD dir=inout}
T {G} -95 -106 0 0 0.2 0.2 {}
T {D1} 95 -106 0 1 0.2 0.2 {}
T {D2} 95 -66 0 1 0.2 0.2 {}
T {D3} 95 -26 0 1 0.2 0.2 {}
T {D4} 95 14 0 1 0.2 0.2 {}
T {VSS} 95 54 0 1 0.2 0.2 {}
T {VDD} 95 94 0 1 0.2 0.2 {}
T {@symname} -90 125 0 0 0.3 0.3 {}
T {@name} -90 -145 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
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
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=IOUTP dir=inout}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=IOUTN dir=inout}
L 7 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VBN dir=in}
L 7 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VBC dir=in}
L 7 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=SWP dir=in}
L 7 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=SWN dir=in}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=VSS dir=inout}
L 7 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=VDD dir=inout}
T {IOUTP} 95 -66 0 1 0.2 0.2 {}
T {IOUTN} 95 -26 0 1 0.2 0.2 {}
T {VBN} -95 -66 0 0 0.2 0.2 {}
T {VBC} -95 -26 0 0 0.2 0.2 {}
T {SWP} -95 14 0 0 0.2 0.2 {}
T {SWN} -95 54 0 0 0.2 0.2 {}
T {VSS} 95 14 0 1 0.2 0.2 {}
T {VDD} 95 54 0 1 0.2 0.2 {}
T {@symname} -90 85 0 0 0.3 0.3 {}
T {@name} -90 -105 0 0 0.2 0.2 {}

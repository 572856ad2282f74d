v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 7 120 -80 100 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=IOUTP dir=inout}
L 7 120 -40 100 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=IOUTN dir=inout}
L 7 120 0 100 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=NS dir=inout}
L 7 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VBC dir=in}
L 7 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=SWP dir=in}
L 7 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=SWN dir=in}
L 7 120 40 100 40 {}
B 5 117.5 37.5 122.5 42.5 {name=VSS dir=inout}
L 7 120 80 100 80 {}
B 5 117.5 77.5 122.5 82.5 {name=VDD dir=inout}
T {IOUTP} 95 -86 0 1 0.2 0.2 {}
T {IOUTN} 95 -46 0 1 0.2 0.2 {}
T {NS} 95 -6 0 1 0.2 0.2 {}
T {VBC} -95 -86 0 0 0.2 0.2 {}
T {SWP} -95 -46 0 0 0.2 0.2 {}
T {SWN} -95 -6 0 0 0.2 0.2 {}
T {VSS} 95 34 0 1 0.2 0.2 {}
T {VDD} 95 74 0 1 0.2 0.2 {}
T {@symname} -90 105 0 0 0.3 0.3 {}
T {@name} -90 -125 0 0 0.2 0.2 {}

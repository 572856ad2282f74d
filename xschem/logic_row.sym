v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -800 100 -800 {}
L 4 -100 800 100 800 {}
L 4 -100 -800 -100 800 {}
L 4 100 -800 100 800 {}
L 7 -120 -780 -100 -780 {}
B 5 -122.5 -782.5 -117.5 -777.5 {name=D0 dir=in}
L 7 -120 -740 -100 -740 {}
B 5 -122.5 -742.5 -117.5 -737.5 {name=D1 dir=in}
L 7 -120 -700 -100 -700 {}
B 5 -122.5 -702.5 -117.5 -697.5 {name=D2 dir=in}
L 7 -120 -660 -100 -660 {}
B 5 -122.5 -662.5 -117.5 -657.5 {name=D3 dir=in}
L 7 -120 -620 -100 -620 {}
B 5 -122.5 -622.5 -117.5 -617.5 {name=D4 dir=in}
L 7 -120 -580 -100 -580 {}
B 5 -122.5 -582.5 -117.5 -577.5 {name=D5 dir=in}
L 7 -120 -540 -100 -540 {}
B 5 -122.5 -542.5 -117.5 -537.5 {name=D6 dir=in}
L 7 -120 -500 -100 -500 {}
B 5 -122.5 -502.5 -117.5 -497.5 {name=D7 dir=in}
L 7 -120 -460 -100 -460 {}
B 5 -122.5 -462.5 -117.5 -457.5 {name=CLK dir=in}
L 7 120 -780 100 -780 {}
B 5 117.5 -782.5 122.5 -777.5 {name=SWP0 dir=out}
L 7 120 -740 100 -740 {}
B 5 117.5 -742.5 122.5 -737.5 {name=SWP1 dir=out}
L 7 120 -700 100 -700 {}
B 5 117.5 -702.5 122.5 -697.5 {name=SWP2 dir=out}
L 7 120 -660 100 -660 {}
B 5 117.5 -662.5 122.5 -657.5 {name=SWP3 dir=out}
L 7 120 -620 100 -620 {}
B 5 117.5 -622.5 122.5 -617.5 {name=SWP4 dir=out}
L 7 120 -580 100 -580 {}
B 5 117.5 -582.5 122.5 -577.5 {name=SWP5 dir=out}
L 7 120 -540 100 -540 {}
B 5 117.5 -542.5 122.5 -537.5 {name=SWP6 dir=out}
L 7 120 -500 100 -500 {}
B 5 117.5 -502.5 122.5 -497.5 {name=SWP7 dir=out}
L 7 120 -460 100 -460 {}
B 5 117.5 -462.5 122.5 -457.5 {name=SWP8 dir=out}
L 7 120 -420 100 -420 {}
B 5 117.5 -422.5 122.5 -417.5 {name=SWP9 dir=out}
L 7 120 -380 100 -380 {}
B 5 117.5 -382.5 122.5 -377.5 {name=SWP10 dir=out}
L 7 120 -340 100 -340 {}
B 5 117.5 -342.5 122.5 -337.5 {name=SWP11 dir=out}
L 7 120 -300 100 -300 {}
B 5 117.5 -302.5 122.5 -297.5 {name=SWP12 dir=out}
L 7 120 -260 100 -260 {}
B 5 117.5 -262.5 122.5 -257.5 {name=SWP13 dir=out}
L 7 120 -220 100 -220 {}
B 5 117.5 -222.5 122.5 -217.5 {name=SWP14 dir=out}
L 7 120 -180 100 -180 {}
B 5 117.5 -182.5 122.5 -177.5 {name=SWP15 dir=out}
L 7 120 -140 100 -140 {}
B 5 117.5 -142.5 122.5 -137.5 {name=SWP16 dir=out}
L 7 120 -100 100 -100 {}
B 5 117.5 -102.5 122.5 -97.5 {name=SWP17 dir=out}
L 7 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=SWP18 dir=out}
L 7 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=SWN0 dir=out}
L 7 120 20 100 20 {}
B 5 117.5 17.5 122.5 22.5 {name=SWN1 dir=out}
L 7 120 60 100 60 {}
B 5 117.5 57.5 122.5 62.5 {name=SWN2 dir=out}
L 7 120 100 100 100 {}
B 5 117.5 97.5 122.5 102.5 {name=SWN3 dir=out}
L 7 120 140 100 140 {}
B 5 117.5 137.5 122.5 142.5 {name=SWN4 dir=out}
L 7 120 180 100 180 {}
B 5 117.5 177.5 122.5 182.5 {name=SWN5 dir=out}
L 7 120 220 100 220 {}
B 5 117.5 217.5 122.5 222.5 {name=SWN6 dir=out}
L 7 120 260 100 260 {}
B 5 117.5 257.5 122.5 262.5 {name=SWN7 dir=out}
L 7 120 300 100 300 {}
B 5 117.5 297.5 122.5 302.5 {name=SWN8 dir=out}
L 7 120 340 100 340 {}
B 5 117.5 337.5 122.5 342.5 {name=SWN9 dir=out}
L 7 120 380 100 380 {}
B 5 117.5 377.5 122.5 382.5 {name=SWN10 dir=out}
L 7 120 420 100 420 {}
B 5 117.5 417.5 122.5 422.5 {name=SWN11 dir=out}
L 7 120 460 100 460 {}
B 5 117.5 457.5 122.5 462.5 {name=SWN12 dir=out}
L 7 120 500 100 500 {}
B 5 117.5 497.5 122.5 502.5 {name=SWN13 dir=out}
L 7 120 540 100 540 {}
B 5 117.5 537.5 122.5 542.5 {name=SWN14 dir=out}
L 7 120 580 100 580 {}
B 5 117.5 577.5 122.5 582.5 {name=SWN15 dir=out}
L 7 120 620 100 620 {}
B 5 117.5 617.5 122.5 622.5 {name=SWN16 dir=out}
L 7 120 660 100 660 {}
B 5 117.5 657.5 122.5 662.5 {name=SWN17 dir=out}
L 7 120 700 100 700 {}
B 5 117.5 697.5 122.5 702.5 {name=SWN18 dir=out}
L 7 120 740 100 740 {}
B 5 117.5 737.5 122.5 742.5 {name=VDD dir=inout}
L 7 120 780 100 780 {}
B 5 117.5 777.5 122.5 782.5 {name=VSS dir=inout}
T {D0} -95 -786 0 0 0.2 0.2 {}
T {D1} -95 -746 0 0 0.2 0.2 {}
T {D2} -95 -706 0 0 0.2 0.2 {}
T {D3} -95 -666 0 0 0.2 0.2 {}
T {D4} -95 -626 0 0 0.2 0.2 {}
T {D5} -95 -586 0 0 0.2 0.2 {}
T {D6} -95 -546 0 0 0.2 0.2 {}
T {D7} -95 -506 0 0 0.2 0.2 {}
T {CLK} -95 -466 0 0 0.2 0.2 {}
T {SWP0} 95 -786 0 1 0.2 0.2 {}
T {SWP1} 95 -746 0 1 0.2 0.2 {}
T {SWP2} 95 -706 0 1 0.2 0.2 {}
T {SWP3} 95 -666 0 1 0.2 0.2 {}
T {SWP4} 95 -626 0 1 0.2 0.2 {}
T {SWP5} 95 -586 0 1 0.2 0.2 {}
T {SWP6} 95 -546 0 1 0.2 0.2 {}
T {SWP7} 95 -506 0 1 0.2 0.2 {}
T {SWP8} 95 -466 0 1 0.2 0.2 {}
T {SWP9} 95 -426 0 1 0.2 0.2 {}
T {SWP10} 95 -386 0 1 0.2 0.2 {}
T {SWP11} 95 -346 0 1 0.2 0.2 {}
T {SWP12} 95 -306 0 1 0.2 0.2 {}
T {SWP13} 95 -266 0 1 0.2 0.2 {}
T {SWP14} 95 -226 0 1 0.2 0.2 {}
T {SWP15} 95 -186 0 1 0.2 0.2 {}
T {SWP16} 95 -146 0 1 0.2 0.2 {}
T {SWP17} 95 -106 0 1 0.2 0.2 {}
T {SWP18} 95 -66 0 1 0.2 0.2 {}
T {SWN0} 95 -26 0 1 0.2 0.2 {}
T {SWN1} 95 14 0 1 0.2 0.2 {}
T {SWN2} 95 54 0 1 0.2 0.2 {}
T {SWN3} 95 94 0 1 0.2 0.2 {}
T {SWN4} 95 134 0 1 0.2 0.2 {}
T {SWN5} 95 174 0 1 0.2 0.2 {}
T {SWN6} 95 214 0 1 0.2 0.2 {}
T {SWN7} 95 254 0 1 0.2 0.2 {}
T {SWN8} 95 294 0 1 0.2 0.2 {}
T {SWN9} 95 334 0 1 0.2 0.2 {}
T {SWN10} 95 374 0 1 0.2 0.2 {}
T {SWN11} 95 414 0 1 0.2 0.2 {}
T {SWN12} 95 454 0 1 0.2 0.2 {}
T {SWN13} 95 494 0 1 0.2 0.2 {}
T {SWN14} 95 534 0 1 0.2 0.2 {}
T {SWN15} 95 574 0 1 0.2 0.2 {}
T {SWN16} 95 614 0 1 0.2 0.2 {}
T {SWN17} 95 654 0 1 0.2 0.2 {}
T {SWN18} 95 694 0 1 0.2 0.2 {}
T {VDD} 95 734 0 1 0.2 0.2 {}
T {VSS} 95 774 0 1 0.2 0.2 {}
T {@symname} -90 805 0 0 0.3 0.3 {}
T {@name} -90 -825 0 0 0.2 0.2 {}

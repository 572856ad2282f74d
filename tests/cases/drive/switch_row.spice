* Stand-in for csdac8_switch_row in the drive bench tests, its ports in another order than the
* schematic's. Every drive carries {others} of capacitance to VSS, except SWP0 with {first} and
* SWN18 with {second}. Segment S holds its NS net at 0.2 V and sinks on_share of its weight
* from IOUTP while SWP S is high, without loading the drive.
* NS is held through 1 ohm, because ngspice's KLU fails on a .nodeset at a net that only
* voltage sources touch, and the bench's .nodeset names every NS net.
.subckt csdac8_switch_row VDD VSS IOUTN IOUTP VBC NB1 NB2 NB4 NB8 NT15 NT14 NT13 NT12 NT11 NT10 NT9 NT8 NT7 NT6 NT5 NT4 NT3 NT2 NT1 SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6
+ SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18

* segments
vhold0 hold0 VSS 0.2
rhold0 NT2 hold0 1
bon0 IOUTP VSS i = 16u * {on_share} * (v(SWP0, VSS) > 0.9 ? 1 : 0)
vhold1 hold1 VSS 0.2
rhold1 NT13 hold1 1
bon1 IOUTP VSS i = 16u * {on_share} * (v(SWP1, VSS) > 0.9 ? 1 : 0)
vhold2 hold2 VSS 0.2
rhold2 NT6 hold2 1
bon2 IOUTP VSS i = 16u * {on_share} * (v(SWP2, VSS) > 0.9 ? 1 : 0)
vhold3 hold3 VSS 0.2
rhold3 NT11 hold3 1
bon3 IOUTP VSS i = 16u * {on_share} * (v(SWP3, VSS) > 0.9 ? 1 : 0)
vhold4 hold4 VSS 0.2
rhold4 NT15 hold4 1
bon4 IOUTP VSS i = 16u * {on_share} * (v(SWP4, VSS) > 0.9 ? 1 : 0)
vhold5 hold5 VSS 0.2
rhold5 NT4 hold5 1
bon5 IOUTP VSS i = 16u * {on_share} * (v(SWP5, VSS) > 0.9 ? 1 : 0)
vhold6 hold6 VSS 0.2
rhold6 NT8 hold6 1
bon6 IOUTP VSS i = 16u * {on_share} * (v(SWP6, VSS) > 0.9 ? 1 : 0)
vhold7 hold7 VSS 0.2
rhold7 NT1 hold7 1
bon7 IOUTP VSS i = 16u * {on_share} * (v(SWP7, VSS) > 0.9 ? 1 : 0)
vhold8 hold8 VSS 0.2
rhold8 NT7 hold8 1
bon8 IOUTP VSS i = 16u * {on_share} * (v(SWP8, VSS) > 0.9 ? 1 : 0)
vhold9 hold9 VSS 0.2
rhold9 NT9 hold9 1
bon9 IOUTP VSS i = 16u * {on_share} * (v(SWP9, VSS) > 0.9 ? 1 : 0)
vhold10 hold10 VSS 0.2
rhold10 NT5 hold10 1
bon10 IOUTP VSS i = 16u * {on_share} * (v(SWP10, VSS) > 0.9 ? 1 : 0)
vhold11 hold11 VSS 0.2
rhold11 NT10 hold11 1
bon11 IOUTP VSS i = 16u * {on_share} * (v(SWP11, VSS) > 0.9 ? 1 : 0)
vhold12 hold12 VSS 0.2
rhold12 NT14 hold12 1
bon12 IOUTP VSS i = 16u * {on_share} * (v(SWP12, VSS) > 0.9 ? 1 : 0)
vhold13 hold13 VSS 0.2
rhold13 NT12 hold13 1
bon13 IOUTP VSS i = 16u * {on_share} * (v(SWP13, VSS) > 0.9 ? 1 : 0)
vhold14 hold14 VSS 0.2
rhold14 NT3 hold14 1
bon14 IOUTP VSS i = 16u * {on_share} * (v(SWP14, VSS) > 0.9 ? 1 : 0)
vhold15 hold15 VSS 0.2
rhold15 NB8 hold15 1
bon15 IOUTP VSS i = 8u * {on_share} * (v(SWP15, VSS) > 0.9 ? 1 : 0)
vhold16 hold16 VSS 0.2
rhold16 NB4 hold16 1
bon16 IOUTP VSS i = 4u * {on_share} * (v(SWP16, VSS) > 0.9 ? 1 : 0)
vhold17 hold17 VSS 0.2
rhold17 NB2 hold17 1
bon17 IOUTP VSS i = 2u * {on_share} * (v(SWP17, VSS) > 0.9 ? 1 : 0)
vhold18 hold18 VSS 0.2
rhold18 NB1 hold18 1
bon18 IOUTP VSS i = 1u * {on_share} * (v(SWP18, VSS) > 0.9 ? 1 : 0)

* drive loads
cswp0 SWP0 VSS {first}
cswp1 SWP1 VSS {others}
cswp2 SWP2 VSS {others}
cswp3 SWP3 VSS {others}
cswp4 SWP4 VSS {others}
cswp5 SWP5 VSS {others}
cswp6 SWP6 VSS {others}
cswp7 SWP7 VSS {others}
cswp8 SWP8 VSS {others}
cswp9 SWP9 VSS {others}
cswp10 SWP10 VSS {others}
cswp11 SWP11 VSS {others}
cswp12 SWP12 VSS {others}
cswp13 SWP13 VSS {others}
cswp14 SWP14 VSS {others}
cswp15 SWP15 VSS {others}
cswp16 SWP16 VSS {others}
cswp17 SWP17 VSS {others}
cswp18 SWP18 VSS {others}
cswn0 SWN0 VSS {others}
cswn1 SWN1 VSS {others}
cswn2 SWN2 VSS {others}
cswn3 SWN3 VSS {others}
cswn4 SWN4 VSS {others}
cswn5 SWN5 VSS {others}
cswn6 SWN6 VSS {others}
cswn7 SWN7 VSS {others}
cswn8 SWN8 VSS {others}
cswn9 SWN9 VSS {others}
cswn10 SWN10 VSS {others}
cswn11 SWN11 VSS {others}
cswn12 SWN12 VSS {others}
cswn13 SWN13 VSS {others}
cswn14 SWN14 VSS {others}
cswn15 SWN15 VSS {others}
cswn16 SWN16 VSS {others}
cswn17 SWN17 VSS {others}
cswn18 SWN18 VSS {second}
.ends

* Stand-in for csdac8_switch_row in the switch row bench tests. Segment S holds its NS net at
* ns_S. While SWP S is high it sinks on_share of its weight from IOUTP, rising with the output
* by slope_S (a fraction a volt), and leaks leakn_S into IOUTN. While SWN S is high it sinks its
* weight from IOUTN and leaks leakp_S into IOUTP. Every leak into IOUTN rises by leak_rise
* (a fraction a volt) from 0.4 V.
* Each held net sits behind 1 mohm, because ngspice's KLU fails on a .nodeset at a net that
* only voltage sources touch.
.subckt csdac8_switch_row NT1 NT2 NT3 NT4 NT5 NT6 NT7 NT8 NT9 NT10 NT11 NT12 NT13 NT14 NT15 NB8 NB4 NB2 NB1
+ SWP0 SWP1 SWP2 SWP3 SWP4 SWP5 SWP6 SWP7 SWP8 SWP9 SWP10 SWP11 SWP12 SWP13 SWP14 SWP15 SWP16 SWP17 SWP18
+ SWN0 SWN1 SWN2 SWN3 SWN4 SWN5 SWN6 SWN7 SWN8 SWN9 SWN10 SWN11 SWN12 SWN13 SWN14 SWN15 SWN16 SWN17 SWN18 VBC IOUTP IOUTN VSS VDD

vhold0 hold0 VSS {ns_0}
rhold0 NT2 hold0 1m
bp0 IOUTP VSS i = v(SWP0, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_0} * (v(IOUTP, VSS) - 0.4)) : {leakp_0}
bn0 IOUTN VSS i = v(SWN0, VSS) > 0.9 ? 16u * {on_share} : {leakn_0} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold1 hold1 VSS {ns_1}
rhold1 NT13 hold1 1m
bp1 IOUTP VSS i = v(SWP1, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_1} * (v(IOUTP, VSS) - 0.4)) : {leakp_1}
bn1 IOUTN VSS i = v(SWN1, VSS) > 0.9 ? 16u * {on_share} : {leakn_1} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold2 hold2 VSS {ns_2}
rhold2 NT6 hold2 1m
bp2 IOUTP VSS i = v(SWP2, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_2} * (v(IOUTP, VSS) - 0.4)) : {leakp_2}
bn2 IOUTN VSS i = v(SWN2, VSS) > 0.9 ? 16u * {on_share} : {leakn_2} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold3 hold3 VSS {ns_3}
rhold3 NT11 hold3 1m
bp3 IOUTP VSS i = v(SWP3, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_3} * (v(IOUTP, VSS) - 0.4)) : {leakp_3}
bn3 IOUTN VSS i = v(SWN3, VSS) > 0.9 ? 16u * {on_share} : {leakn_3} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold4 hold4 VSS {ns_4}
rhold4 NT15 hold4 1m
bp4 IOUTP VSS i = v(SWP4, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_4} * (v(IOUTP, VSS) - 0.4)) : {leakp_4}
bn4 IOUTN VSS i = v(SWN4, VSS) > 0.9 ? 16u * {on_share} : {leakn_4} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold5 hold5 VSS {ns_5}
rhold5 NT4 hold5 1m
bp5 IOUTP VSS i = v(SWP5, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_5} * (v(IOUTP, VSS) - 0.4)) : {leakp_5}
bn5 IOUTN VSS i = v(SWN5, VSS) > 0.9 ? 16u * {on_share} : {leakn_5} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold6 hold6 VSS {ns_6}
rhold6 NT8 hold6 1m
bp6 IOUTP VSS i = v(SWP6, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_6} * (v(IOUTP, VSS) - 0.4)) : {leakp_6}
bn6 IOUTN VSS i = v(SWN6, VSS) > 0.9 ? 16u * {on_share} : {leakn_6} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold7 hold7 VSS {ns_7}
rhold7 NT1 hold7 1m
bp7 IOUTP VSS i = v(SWP7, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_7} * (v(IOUTP, VSS) - 0.4)) : {leakp_7}
bn7 IOUTN VSS i = v(SWN7, VSS) > 0.9 ? 16u * {on_share} : {leakn_7} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold8 hold8 VSS {ns_8}
rhold8 NT7 hold8 1m
bp8 IOUTP VSS i = v(SWP8, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_8} * (v(IOUTP, VSS) - 0.4)) : {leakp_8}
bn8 IOUTN VSS i = v(SWN8, VSS) > 0.9 ? 16u * {on_share} : {leakn_8} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold9 hold9 VSS {ns_9}
rhold9 NT9 hold9 1m
bp9 IOUTP VSS i = v(SWP9, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_9} * (v(IOUTP, VSS) - 0.4)) : {leakp_9}
bn9 IOUTN VSS i = v(SWN9, VSS) > 0.9 ? 16u * {on_share} : {leakn_9} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold10 hold10 VSS {ns_10}
rhold10 NT5 hold10 1m
bp10 IOUTP VSS i = v(SWP10, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_10} * (v(IOUTP, VSS) - 0.4)) : {leakp_10}
bn10 IOUTN VSS i = v(SWN10, VSS) > 0.9 ? 16u * {on_share} : {leakn_10} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold11 hold11 VSS {ns_11}
rhold11 NT10 hold11 1m
bp11 IOUTP VSS i = v(SWP11, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_11} * (v(IOUTP, VSS) - 0.4)) : {leakp_11}
bn11 IOUTN VSS i = v(SWN11, VSS) > 0.9 ? 16u * {on_share} : {leakn_11} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold12 hold12 VSS {ns_12}
rhold12 NT14 hold12 1m
bp12 IOUTP VSS i = v(SWP12, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_12} * (v(IOUTP, VSS) - 0.4)) : {leakp_12}
bn12 IOUTN VSS i = v(SWN12, VSS) > 0.9 ? 16u * {on_share} : {leakn_12} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold13 hold13 VSS {ns_13}
rhold13 NT12 hold13 1m
bp13 IOUTP VSS i = v(SWP13, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_13} * (v(IOUTP, VSS) - 0.4)) : {leakp_13}
bn13 IOUTN VSS i = v(SWN13, VSS) > 0.9 ? 16u * {on_share} : {leakn_13} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold14 hold14 VSS {ns_14}
rhold14 NT3 hold14 1m
bp14 IOUTP VSS i = v(SWP14, VSS) > 0.9 ? 16u * {on_share} * (1 + {slope_14} * (v(IOUTP, VSS) - 0.4)) : {leakp_14}
bn14 IOUTN VSS i = v(SWN14, VSS) > 0.9 ? 16u * {on_share} : {leakn_14} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold15 hold15 VSS {ns_15}
rhold15 NB8 hold15 1m
bp15 IOUTP VSS i = v(SWP15, VSS) > 0.9 ? 8u * {on_share} * (1 + {slope_15} * (v(IOUTP, VSS) - 0.4)) : {leakp_15}
bn15 IOUTN VSS i = v(SWN15, VSS) > 0.9 ? 8u * {on_share} : {leakn_15} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold16 hold16 VSS {ns_16}
rhold16 NB4 hold16 1m
bp16 IOUTP VSS i = v(SWP16, VSS) > 0.9 ? 4u * {on_share} * (1 + {slope_16} * (v(IOUTP, VSS) - 0.4)) : {leakp_16}
bn16 IOUTN VSS i = v(SWN16, VSS) > 0.9 ? 4u * {on_share} : {leakn_16} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold17 hold17 VSS {ns_17}
rhold17 NB2 hold17 1m
bp17 IOUTP VSS i = v(SWP17, VSS) > 0.9 ? 2u * {on_share} * (1 + {slope_17} * (v(IOUTP, VSS) - 0.4)) : {leakp_17}
bn17 IOUTN VSS i = v(SWN17, VSS) > 0.9 ? 2u * {on_share} : {leakn_17} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))

vhold18 hold18 VSS {ns_18}
rhold18 NB1 hold18 1m
bp18 IOUTP VSS i = v(SWP18, VSS) > 0.9 ? 1u * {on_share} * (1 + {slope_18} * (v(IOUTP, VSS) - 0.4)) : {leakp_18}
bn18 IOUTN VSS i = v(SWN18, VSS) > 0.9 ? 1u * {on_share} : {leakn_18} * (1 + {leak_rise} * (v(IOUTN, VSS) - 0.4))
.ends

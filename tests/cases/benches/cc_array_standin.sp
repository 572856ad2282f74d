* Stand-in for cc_array in the bench tests. Segment k sinks its unit count times
* 1 uA at a gate of 0.6 V, in proportion to the gate voltage, off by its error in
* per cent. Segment 1 stops at first_limit, and sinks first_leak more at any gate voltage.
.subckt cc_array g d1 d2 d3 d4 vss vdd
bsegment1 d1 vss i = min({first_limit}, {first_leak} + 8u * v(g, vss) / 0.6 * (1 + {error1} / 100))
bsegment2 d2 vss i = 4u * v(g, vss) / 0.6 * (1 + {error2} / 100)
bsegment3 d3 vss i = 2u * v(g, vss) / 0.6 * (1 + {error3} / 100)
bsegment4 d4 vss i = 1u * v(g, vss) / 0.6 * (1 + {error4} / 100)
.ends

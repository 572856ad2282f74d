* Stand-in for logic_row in the bench tests: ideal latches and decoder, with set delays.
* Each latch is a switch onto a hold capacitor, closed while CLK, delayed by clock_delay,
* is high. The code reaches the latches data_delay late. Drive SWPs is delay_ps late and
* SWNs delay_ns, offsets adds a voltage to SWPs, and inverts = 1 turns segment s over.
* Each delay is an RC whose mid-supply crossing comes RC ln 2 after a step, squared up again.
.subckt logic_row d0 d1 d2 d3 d4 d5 d6 d7 clk
+ swp0 swp1 swp2 swp3 swp4 swp5 swp6 swp7 swp8 swp9 swp10 swp11 swp12 swp13 swp14 swp15 swp16 swp17 swp18
+ swn0 swn1 swn2 swn3 swn4 swn5 swn6 swn7 swn8 swn9 swn10 swn11 swn12 swn13 swn14 swn15 swn16 swn17 swn18
+ vdd vss

* code and clock through their delays
xcode0 d0 code0 vdd vss standin_delay delay={data_delay}
xcode1 d1 code1 vdd vss standin_delay delay={data_delay}
xcode2 d2 code2 vdd vss standin_delay delay={data_delay}
xcode3 d3 code3 vdd vss standin_delay delay={data_delay}
xcode4 d4 code4 vdd vss standin_delay delay={data_delay}
xcode5 d5 code5 vdd vss standin_delay delay={data_delay}
xcode6 d6 code6 vdd vss standin_delay delay={data_delay}
xcode7 d7 code7 vdd vss standin_delay delay={data_delay}
xclock clk gate vdd vss standin_delay delay={clock_delay}

* the decoder, in logic levels of 0 and 1
bnibble nibble vss v = (v(code7) * 8 + v(code6) * 4 + v(code5) * 2 + v(code4)) / {vdd}
btarget0 target0 vss v = {vdd} * abs(u(v(nibble) - 0 - 0.5) - {invert0})
btarget1 target1 vss v = {vdd} * abs(u(v(nibble) - 1 - 0.5) - {invert1})
btarget2 target2 vss v = {vdd} * abs(u(v(nibble) - 2 - 0.5) - {invert2})
btarget3 target3 vss v = {vdd} * abs(u(v(nibble) - 3 - 0.5) - {invert3})
btarget4 target4 vss v = {vdd} * abs(u(v(nibble) - 4 - 0.5) - {invert4})
btarget5 target5 vss v = {vdd} * abs(u(v(nibble) - 5 - 0.5) - {invert5})
btarget6 target6 vss v = {vdd} * abs(u(v(nibble) - 6 - 0.5) - {invert6})
btarget7 target7 vss v = {vdd} * abs(u(v(nibble) - 7 - 0.5) - {invert7})
btarget8 target8 vss v = {vdd} * abs(u(v(nibble) - 8 - 0.5) - {invert8})
btarget9 target9 vss v = {vdd} * abs(u(v(nibble) - 9 - 0.5) - {invert9})
btarget10 target10 vss v = {vdd} * abs(u(v(nibble) - 10 - 0.5) - {invert10})
btarget11 target11 vss v = {vdd} * abs(u(v(nibble) - 11 - 0.5) - {invert11})
btarget12 target12 vss v = {vdd} * abs(u(v(nibble) - 12 - 0.5) - {invert12})
btarget13 target13 vss v = {vdd} * abs(u(v(nibble) - 13 - 0.5) - {invert13})
btarget14 target14 vss v = {vdd} * abs(u(v(nibble) - 14 - 0.5) - {invert14})
btarget15 target15 vss v = {vdd} * abs(u(v(code3) - {vdd} / 2) - {invert15})
btarget16 target16 vss v = {vdd} * abs(u(v(code2) - {vdd} / 2) - {invert16})
btarget17 target17 vss v = {vdd} * abs(u(v(code1) - {vdd} / 2) - {invert17})
btarget18 target18 vss v = {vdd} * abs(u(v(code0) - {vdd} / 2) - {invert18})

* the latches
xlatch0 target0 gate swp0 swn0 vdd vss standin_latch delay_p={delay_p0} delay_n={delay_n0} offset={offset0}
xlatch1 target1 gate swp1 swn1 vdd vss standin_latch delay_p={delay_p1} delay_n={delay_n1} offset={offset1}
xlatch2 target2 gate swp2 swn2 vdd vss standin_latch delay_p={delay_p2} delay_n={delay_n2} offset={offset2}
xlatch3 target3 gate swp3 swn3 vdd vss standin_latch delay_p={delay_p3} delay_n={delay_n3} offset={offset3}
xlatch4 target4 gate swp4 swn4 vdd vss standin_latch delay_p={delay_p4} delay_n={delay_n4} offset={offset4}
xlatch5 target5 gate swp5 swn5 vdd vss standin_latch delay_p={delay_p5} delay_n={delay_n5} offset={offset5}
xlatch6 target6 gate swp6 swn6 vdd vss standin_latch delay_p={delay_p6} delay_n={delay_n6} offset={offset6}
xlatch7 target7 gate swp7 swn7 vdd vss standin_latch delay_p={delay_p7} delay_n={delay_n7} offset={offset7}
xlatch8 target8 gate swp8 swn8 vdd vss standin_latch delay_p={delay_p8} delay_n={delay_n8} offset={offset8}
xlatch9 target9 gate swp9 swn9 vdd vss standin_latch delay_p={delay_p9} delay_n={delay_n9} offset={offset9}
xlatch10 target10 gate swp10 swn10 vdd vss standin_latch delay_p={delay_p10} delay_n={delay_n10} offset={offset10}
xlatch11 target11 gate swp11 swn11 vdd vss standin_latch delay_p={delay_p11} delay_n={delay_n11} offset={offset11}
xlatch12 target12 gate swp12 swn12 vdd vss standin_latch delay_p={delay_p12} delay_n={delay_n12} offset={offset12}
xlatch13 target13 gate swp13 swn13 vdd vss standin_latch delay_p={delay_p13} delay_n={delay_n13} offset={offset13}
xlatch14 target14 gate swp14 swn14 vdd vss standin_latch delay_p={delay_p14} delay_n={delay_n14} offset={offset14}
xlatch15 target15 gate swp15 swn15 vdd vss standin_latch delay_p={delay_p15} delay_n={delay_n15} offset={offset15}
xlatch16 target16 gate swp16 swn16 vdd vss standin_latch delay_p={delay_p16} delay_n={delay_n16} offset={offset16}
xlatch17 target17 gate swp17 swn17 vdd vss standin_latch delay_p={delay_p17} delay_n={delay_n17} offset={offset17}
xlatch18 target18 gate swp18 swn18 vdd vss standin_latch delay_p={delay_p18} delay_n={delay_n18} offset={offset18}
.ends

.subckt standin_latch target gate q qn vdd vss delay_p=100p delay_n=100p offset=0
shold target held gate vss standin_switch
chold held vss 1f
bqn held_n vss v = v(vdd) - v(held)
xq held q_line vdd vss standin_delay delay={delay_p}
xqn held_n qn vdd vss standin_delay delay={delay_n}
bq q vss v = v(q_line) + {offset}
.model standin_switch sw vt={vdd / 2} vh=0 ron=10 roff=1e15
.ends

.subckt standin_delay in out vdd vss delay=100p
rdelay in slow {delay / (1e-15 * ln(2))}
cdelay slow vss 1f
bout out vss v = v(vdd) * (0.5 + 0.5 * tanh((v(slow) - v(vdd) / 2) / 0.005))
.ends

* The switch gates that load the drives, as plain capacitors.
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1
cgate g s 5f
.ends

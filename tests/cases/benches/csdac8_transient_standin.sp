* Stand-in for embra_csdac8 in the step and start-up bench tests. Its latch is a switch onto a
* hold capacitor, closed while CLK, delayed by delay, is high, or always when transparent = 1. The
* held code sets lsb x code into IOUTP and lsb x (255 - code) into IOUTN, each through a first-order
* lag of time constant tau. With startup = 1 both currents are scaled by 1 - exp(-time / start_tau),
* and wander adds a sine of that amplitude and a 10 us period to IOUTP.
.subckt embra_csdac8 d7 d6 d5 d4 d3 d2 d1 d0 clk iref ioutp ioutn vdda vddd vss
bhalf half vss v = v(vddd, vss) / 2

* code on D[7:0]
bdata data vss v = (v(d0, vss) > v(half, vss)) + 2 * (v(d1, vss) > v(half, vss)) + 4 * (v(d2, vss) > v(half, vss))
+ + 8 * (v(d3, vss) > v(half, vss)) + 16 * (v(d4, vss) > v(half, vss)) + 32 * (v(d5, vss) > v(half, vss))
+ + 64 * (v(d6, vss) > v(half, vss)) + 128 * (v(d7, vss) > v(half, vss))

* The line is driven from no impedance and matched at its far end, so the clock arrives once, late by td.
* A line needs some delay, and 1 fs stands for none.
bclock clock_in vss v = v(clk, vss)
tclock clock_in vss clock_late vss z0=50 td={max(delay, 1e-15)}
rclock clock_late vss 50
bgate gate vss v = max(v(clock_late, vss), {transparent} * v(vddd, vss))

* latch, rounded so that the hold capacitor's leak moves no code
shold data held gate half standin_switch
chold held vss 1f
bcode code vss v = floor(v(held, vss) + 0.5)
.model standin_switch sw vt=0 vh=0 ron=10 roff=1e15

* outputs through their lags
btargetp targetp vss v = v(code, vss)
btargetn targetn vss v = 255 - v(code, vss)
rlagp targetp lagp 1k
rlagn targetn lagn 1k
clagp lagp vss {tau / 1k}
clagn lagn vss {tau / 1k}
bstart start vss v = 1 - {startup} * exp(-time / {start_tau})
bioutp ioutp vss i = {lsb} * v(lagp, vss) * v(start, vss) + {wander} * sin(2 * pi * time / 10u)
bioutn ioutn vss i = {lsb} * v(lagn, vss) * v(start, vss)

* IREF sinks into the reference stack
vreference iref vss 0.6
.ends

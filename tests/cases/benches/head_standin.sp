* Stand-in for the five heads in the bench tests. Head W holds NS at ns_W, sinks on_share
* of W uA at IOUTP, rising with its output voltage by slope_W (a fraction a volt), and
* sinks leak_W at IOUTN.
.subckt head_16 ioutp ioutn ns vbc swp swn vss vdd
vhold ns vss {ns_16}
bon ioutp vss i = 16u * {on_share} * (1 + {slope_16} * (v(ioutp, vss) - 0.4))
boff ioutn vss i = {leak_16}
.ends
.subckt head_8 ioutp ioutn ns vbc swp swn vss vdd
vhold ns vss {ns_8}
bon ioutp vss i = 8u * {on_share} * (1 + {slope_8} * (v(ioutp, vss) - 0.4))
boff ioutn vss i = {leak_8}
.ends
.subckt head_4 ioutp ioutn ns vbc swp swn vss vdd
vhold ns vss {ns_4}
bon ioutp vss i = 4u * {on_share} * (1 + {slope_4} * (v(ioutp, vss) - 0.4))
boff ioutn vss i = {leak_4}
.ends
.subckt head_2 ioutp ioutn ns vbc swp swn vss vdd
vhold ns vss {ns_2}
bon ioutp vss i = 2u * {on_share} * (1 + {slope_2} * (v(ioutp, vss) - 0.4))
boff ioutn vss i = {leak_2}
.ends
.subckt head_1 ioutp ioutn ns vbc swp swn vss vdd
vhold ns vss {ns_1}
bon ioutp vss i = 1u * {on_share} * (1 + {slope_1} * (v(ioutp, vss) - 0.4))
boff ioutn vss i = {leak_1}
.ends

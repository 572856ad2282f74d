* Stand-in for embra_csdac8 in the dc, mc and compliance bench tests. With CLK high and gate at 1
* the code on D[7:0] reaches the segments, and otherwise they all stay at code 0. Thermometer
* segment s turns on at code 16 s with 16 uA x (1 + thermometer_s), and IOUTN takes share_s of it
* while it is off. The binary segments carry 8, 4, 2 and 1 uA x (1 + binary_w). Code extra_code
* adds extra_current to IOUTP alone. Segment s's current into IOUTP grows by compliance_p_s, a
* fraction, from 0.4 V to 1.2 V on IOUTP, in proportion to the voltage, and its current into IOUTN
* by compliance_n_s with the voltage on IOUTN.
.subckt embra_csdac8 d7 d6 d5 d4 d3 d2 d1 d0 clk iref ioutp ioutn vdda vddd vss
bcode code vss v = {gate} * (v(clk) > 0.9) * ((v(d0) > 0.9) + 2 * (v(d1) > 0.9) + 4 * (v(d2) > 0.9) + 8 * (v(d3) > 0.9)
+ + 16 * (v(d4) > 0.9) + 32 * (v(d5) > 0.9) + 64 * (v(d6) > 0.9) + 128 * (v(d7) > 0.9))
bnibble nibble vss v = floor(v(code) / 16 + 0.01)

* thermometer segments
bthermometerp ioutp vss i = 16u * (0
+ + (1 + {thermometer_1}) * (v(nibble) > 0.5) * (1 + {compliance_p_1} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_2}) * (v(nibble) > 1.5) * (1 + {compliance_p_2} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_3}) * (v(nibble) > 2.5) * (1 + {compliance_p_3} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_4}) * (v(nibble) > 3.5) * (1 + {compliance_p_4} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_5}) * (v(nibble) > 4.5) * (1 + {compliance_p_5} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_6}) * (v(nibble) > 5.5) * (1 + {compliance_p_6} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_7}) * (v(nibble) > 6.5) * (1 + {compliance_p_7} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_8}) * (v(nibble) > 7.5) * (1 + {compliance_p_8} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_9}) * (v(nibble) > 8.5) * (1 + {compliance_p_9} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_10}) * (v(nibble) > 9.5) * (1 + {compliance_p_10} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_11}) * (v(nibble) > 10.5) * (1 + {compliance_p_11} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_12}) * (v(nibble) > 11.5) * (1 + {compliance_p_12} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_13}) * (v(nibble) > 12.5) * (1 + {compliance_p_13} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_14}) * (v(nibble) > 13.5) * (1 + {compliance_p_14} * (v(ioutp, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_15}) * (v(nibble) > 14.5) * (1 + {compliance_p_15} * (v(ioutp, vss) - 0.4) / 0.8)
+ )
bthermometern ioutn vss i = 16u * (0
+ + (1 + {thermometer_1}) * {share_1} * (v(nibble) < 0.5) * (1 + {compliance_n_1} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_2}) * {share_2} * (v(nibble) < 1.5) * (1 + {compliance_n_2} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_3}) * {share_3} * (v(nibble) < 2.5) * (1 + {compliance_n_3} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_4}) * {share_4} * (v(nibble) < 3.5) * (1 + {compliance_n_4} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_5}) * {share_5} * (v(nibble) < 4.5) * (1 + {compliance_n_5} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_6}) * {share_6} * (v(nibble) < 5.5) * (1 + {compliance_n_6} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_7}) * {share_7} * (v(nibble) < 6.5) * (1 + {compliance_n_7} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_8}) * {share_8} * (v(nibble) < 7.5) * (1 + {compliance_n_8} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_9}) * {share_9} * (v(nibble) < 8.5) * (1 + {compliance_n_9} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_10}) * {share_10} * (v(nibble) < 9.5) * (1 + {compliance_n_10} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_11}) * {share_11} * (v(nibble) < 10.5) * (1 + {compliance_n_11} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_12}) * {share_12} * (v(nibble) < 11.5) * (1 + {compliance_n_12} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_13}) * {share_13} * (v(nibble) < 12.5) * (1 + {compliance_n_13} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_14}) * {share_14} * (v(nibble) < 13.5) * (1 + {compliance_n_14} * (v(ioutn, vss) - 0.4) / 0.8)
+ + (1 + {thermometer_15}) * {share_15} * (v(nibble) < 14.5) * (1 + {compliance_n_15} * (v(ioutn, vss) - 0.4) / 0.8)
+ )

* binary segments, on D3 to D0 as the code holds them
bbit0 bit0 vss v = floor(v(code) / 1 + 0.01) - 2 * floor(v(code) / 2 + 0.01)
bbit1 bit1 vss v = floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01)
bbit2 bit2 vss v = floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01)
bbit3 bit3 vss v = floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01)
bbinaryp ioutp vss i = 1u * (8 * (1 + {binary_8}) * v(bit3) + 4 * (1 + {binary_4}) * v(bit2) + 2 * (1 + {binary_2}) * v(bit1) + 1 * (1 + {binary_1}) * v(bit0))
bbinaryn ioutn vss i = 1u * (8 * (1 + {binary_8}) * (1 - v(bit3)) + 4 * (1 + {binary_4}) * (1 - v(bit2)) + 2 * (1 + {binary_2}) * (1 - v(bit1)) + 1 * (1 + {binary_1}) * (1 - v(bit0)))

bextra ioutp vss i = {extra_current} * (abs(v(code) - {extra_code}) < 0.5)

* IREF sinks into the reference stack, and each supply pin draws a set current
vreference iref vss 0.6
ibias vdda vss {bias_current}
ilogic vddd vss {logic_current}
.ends

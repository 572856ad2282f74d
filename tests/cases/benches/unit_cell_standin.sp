* Stand-in for unit_cell in the bench tests. Each side sinks on_current, in proportion
* to VBC against vbc_final, while its switch gate is high, rising with its output
* voltage by its slope (a fraction a volt), and sinks its leak while the gate is low.
.subckt unit_cell ioutp ioutn vbn vbc swp swn vss vdd
vsources ns vss 0.2
rbias vbn vss 1meg
bpositive ioutp vss i = v(swp, vss) > 0.9 ? {on_current} * v(vbc, vss) / {vbc_final} * (1 + {positive_slope} * (v(ioutp, vss) - 0.4)) : {positive_leak}
bnegative ioutn vss i = v(swn, vss) > 0.9 ? {on_current} * v(vbc, vss) / {vbc_final} * (1 + {negative_slope} * (v(ioutn, vss) - 0.4)) : {negative_leak}
.ends

* Behavioural stand-ins for the kit's standard-cell buffers in the step bench tests, so that ngspice
* runs the deck without the kit's models. Each buffer switches at half its supply and drives its
* output through 100 Ohm onto 0.5 pF, an edge of 50 ps time constant.
.subckt standin_buffer a vgnd vpwr x
bsharp sharp vgnd v = v(vpwr, vgnd) * (0.5 + 0.5 * tanh((v(a, vgnd) - v(vpwr, vgnd) / 2) / 0.01))
rdrive sharp x 100
cload x vgnd 0.5p
.ends

.subckt sky130_fd_sc_hd__buf_1 a vgnd vnb vpb vpwr x
xbuffer a vgnd vpwr x standin_buffer
.ends
.subckt sky130_fd_sc_hd__buf_2 a vgnd vnb vpb vpwr x
xbuffer a vgnd vpwr x standin_buffer
.ends
.subckt sky130_fd_sc_hd__buf_4 a vgnd vnb vpb vpwr x
xbuffer a vgnd vpwr x standin_buffer
.ends
.subckt sky130_fd_sc_hd__buf_8 a vgnd vnb vpb vpwr x
xbuffer a vgnd vpwr x standin_buffer
.ends
.subckt sky130_fd_sc_hd__clkbuf_1 a vgnd vnb vpb vpwr x
xbuffer a vgnd vpwr x standin_buffer
.ends
.subckt sky130_fd_sc_hd__clkbuf_2 a vgnd vnb vpb vpwr x
xbuffer a vgnd vpwr x standin_buffer
.ends
.subckt sky130_fd_sc_hd__clkbuf_4 a vgnd vnb vpb vpwr x
xbuffer a vgnd vpwr x standin_buffer
.ends
.subckt sky130_fd_sc_hd__clkbuf_8 a vgnd vnb vpb vpwr x
xbuffer a vgnd vpwr x standin_buffer
.ends

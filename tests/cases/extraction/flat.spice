* In the form that Magic's ext2spice writes with extresist on, with nets labelled A, B and VSS.
.subckt flat label0x label1x label2x
X0 label0x.t0 label1x.t0 label2x.t0 label2x sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=1
R0 label0x label0x.n0 100
R1 label0x.n0 label0x.n1 120
R2 label0x.n1 label0x.t0 80
R3 label2x label2x.n0 50
R4 label2x label2x.n0 50
R5 label2x.n0 label2x.t0 10
R6 label1x label1x.t0 400
C0 label0x.n0 label2x 2f
C1 label0x.n1 label2x 1f
C2 label0x label1x 0.5f $ **FLOATING
C3 label1x.t0 label2x.n0 3f
.ends

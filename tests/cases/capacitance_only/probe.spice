* The probe block of tests/test_extraction.py, written by hand: two logic rows and one 1 uA head,
* whose switch gates take row A's segment 0. Row outputs without a port of their own are inner nets.
.subckt probe DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 CLK SWPA1 SWNA1 SWPA18
+ SWPB1 SWNB1 SWPB18 IOUTP IOUTN NS VBC VDD VSS
XrowA DA0 DA1 DA2 DA3 DA4 DA5 DA6 DA7 CLK
+ SWP SWPA1 spA2 spA3 spA4 spA5 spA6 spA7 spA8 spA9 spA10 spA11 spA12 spA13 spA14 spA15 spA16 spA17 SWPA18
+ SWN SWNA1 snA2 snA3 snA4 snA5 snA6 snA7 snA8 snA9 snA10 snA11 snA12 snA13 snA14 snA15 snA16 snA17 snA18
+ VDD VSS logic_row
XrowB DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 CLK
+ spB0 SWPB1 spB2 spB3 spB4 spB5 spB6 spB7 spB8 spB9 spB10 spB11 spB12 spB13 spB14 spB15 spB16 spB17 SWPB18
+ snB0 SWNB1 snB2 snB3 snB4 snB5 snB6 snB7 snB8 snB9 snB10 snB11 snB12 snB13 snB14 snB15 snB16 snB17 snB18
+ VDD VSS logic_row
Xhead IOUTP IOUTN NS VBC SWP SWN VSS VDD head_1
.ends probe

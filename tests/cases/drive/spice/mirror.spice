* Stand-in for the mirror's schematic in the drive bench tests: VBC held at 0.8 V through 1 ohm,
* which the bench's .nodeset needs under KLU, and VBN at 0.6 V by IREF of 16 uA.
.subckt mirror VBN VBC VSS VDD
vbc hold VSS 0.8
rbc VBC hold 1
rbn VBN VSS 37.5k
.ends

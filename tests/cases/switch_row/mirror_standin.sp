* Stand-in for mirror in the switch row bench tests. VBN and VBC are held at set values
* behind 1 mohm, which the bench's .nodeset needs under KLU.
.subckt mirror vbn vbc vss vdd
vbn hold_vbn vss {vbn_final}
rbn vbn hold_vbn 1m
vbc hold_vbc vss {vbc_final}
rbc vbc hold_vbc 1m
.ends

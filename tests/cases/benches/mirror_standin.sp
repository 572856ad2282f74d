* Stand-in for mirror in the DC bench tests. VBN and VBC are held at set values, the
* reference stack's sources at source_voltage, and the cell draws bias_current from VDD.
.subckt mirror vbn vbc vss vdd
vbn vbn vss {vbn_final}
vbc vbc vss {vbc_final}
vnr nr vss {source_voltage}
ibias vdd vss {bias_current}
.ends

* Stand-in for mirror in the start-up bench tests. After a delay, VBN and VBC rise to
* their set values with the time constants vbn_tau and vbc_tau.
.subckt mirror vbn vbc vss vdd
bvbn vbn vss v = time > {delay} ? {vbn_final} * (1 - exp(-(time - {delay}) / {vbn_tau})) : 0
bvbc vbc vss v = time > {delay} ? {vbc_final} * (1 - exp(-(time - {delay}) / {vbc_tau})) : 0
.ends

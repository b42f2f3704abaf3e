* 50 ohm from each input to vss, and both outputs held at vss by ideal sources
.subckt ccc_lna inp inn outp outn ibias vdd vss
Rin_p inp vss 50
Rin_n inn vss 50
Ehold_p outp vss vss vss 1
Ehold_n outn vss vss vss 1
Rref ibias vss 10k
.ends

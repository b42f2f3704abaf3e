* 1 mA from vdd at 1.2 V, and the reference current to vss
.subckt ccc_lna inp inn outp outn ibias vdd vss
Rsupply vdd vss 1.2k
Rref ibias vss 10k
Rinp inp vss 100
Rinn inn vss 100
Routp outp vss 1k
Routn outn vss 1k
.ends

* 50 ohm in series from each input, then 200 ohm from each output to vss
.subckt ccc_lna inp inn outp outn ibias vdd vss
Rseries_p inp outp 50
Rseries_n inn outn 50
Rshunt_p outp vss 200
Rshunt_n outn vss 200
Rref ibias vss 10k
.ends

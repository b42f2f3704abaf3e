* series_shunt turned round: 200 ohm from each input to vss, then 50 ohm in series to the output
.subckt ccc_lna inp inn outp outn ibias vdd vss
Rshunt_p inp vss 200
Rshunt_n inn vss 200
Rseries_p inp outp 50
Rseries_n inn outn 50
Rref ibias vss 10k
.ends

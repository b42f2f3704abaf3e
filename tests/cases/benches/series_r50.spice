* 50 ohm in series from each input to its output, and 1 Gohm from each input to vss for the operating point
.subckt ccc_lna inp inn outp outn ibias vdd vss
Rseries_p inp outp 50
Rseries_n inn outn 50
Rdc_p inp vss 1G
Rdc_n inn vss 1G
Rref ibias vss 10k
.ends

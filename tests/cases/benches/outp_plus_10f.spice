* 1 kohm in series per side into a 21.27 nH tank to vdd, which resonates the mixer's 200 fF at 2.44 GHz,
* 10 fF more on outp than on outn, and 1 Gohm from each input to vss for the operating point
.subckt ccc_lna inp inn outp outn ibias vdd vss
Rseries_p inp outp 1k
Rseries_n inn outn 1k
Ltank_p outp vdd 21.27n
Ltank_n outn vdd 21.27n
Cextra outp vss 10f
Rdc_p inp vss 1G
Rdc_n inn vss 1G
Rref ibias vss 10k
.ends

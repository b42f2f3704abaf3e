* 20 ohm, 10 nH and 0.5744 pF in series from each input to vss, resonant at 2.1 GHz, so the
* input-referred noise falls through the band; each output follows its input through an ideal buffer
.subckt ccc_lna inp inn outp outn ibias vdd vss
Rn_p inp lp 20
Ln_p lp cp 10n
Cn_p cp vss 0.5744p
Rn_n inn ln 20
Ln_n ln cn 10n
Cn_n cn vss 0.5744p
Rdc_p inp vss 1G
Rdc_n inn vss 1G
Ebuffer_p outp vss inp vss 1
Ebuffer_n outn vss inn vss 1
Rref ibias vss 10k
.ends

* matched 50 ohm T pad of 6.02 dB (voltage ratio 2) from each input to its output
.subckt ccc_lna inp inn outp outn ibias vdd vss
Rin_p inp midp {50/3}
Rout_p midp outp {50/3}
Rshunt_p midp vss {200/3}
Rin_n inn midn {50/3}
Rout_n midn outn {50/3}
Rshunt_n midn vss {200/3}
Rref ibias vss 10k
.ends

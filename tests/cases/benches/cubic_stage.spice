* memoryless cubic stage y = a1 x - a3 x^3 from v(inp,inn) to v(outp,outn), split evenly about vss;
* with these values the input intercept amplitude sqrt(4 a1 / (3 a3)) is 0.2828 V, -10 dBm from 100 ohm;
* the cube is written as a product, because ngspice 45 gives v^3 = |v|^3 for a negative v
.subckt ccc_lna inp inn outp outn ibias vdd vss params: a1=4 a3=66.6667
Bstage_p outp vss v = 0.5 * ({a1} * v(inp,inn) - {a3} * v(inp,inn) * v(inp,inn) * v(inp,inn))
Bstage_n outn vss v = -0.5 * ({a1} * v(inp,inn) - {a3} * v(inp,inn) * v(inp,inn) * v(inp,inn))
Rdc_p inp vss 1G
Rdc_n inn vss 1G
Rref ibias vss 10k
.ends

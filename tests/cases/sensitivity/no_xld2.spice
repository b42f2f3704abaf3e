** ccc_lna without XLd2
.subckt ccc_lna inp inn outp outn ibias vdd vss
*.PININFO inp:I inn:I outp:O outn:O ibias:I vdd:B vss:B
XM1 outp g1 inp vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1
XM2 outn g2 inn vss sg13_lv_nmos w=100u l=0.13u ng=20 m=1
XMref ibias ibias vss vss sg13_lv_nmos w=4.15u l=0.13u ng=1 m=1
XCc1 g2 inp cap_cmim w=4.283e-05 l=4.283e-05 m=1
XCc2 g1 inn cap_cmim w=4.283e-05 l=4.283e-05 m=1
XRb1 ibias g1 vss rppd w=5e-07 l=3.8e-05 m=1 b=0
XRb2 ibias g2 vss rppd w=5e-07 l=3.8e-05 m=1 b=0
XCbias ibias vss cap_cmim w=3.65e-05 l=3.65e-05 m=1
XCdec vdd vss cap_cmim w=5e-05 l=5e-05 m=1
XCt outn outp cap_cmim w=1.0835e-05 l=1.0835e-05 m=1
XLs1 inp vss vss inductor2 w=8e-06 s=2.1e-06 d=0.00012825 nr_r=5
XLs2 inn vss vss inductor2 w=8e-06 s=2.1e-06 d=0.00012825 nr_r=5
XLd1 outp vdd vss inductor2 w=8e-06 s=2.1e-06 d=0.00012432 nr_r=5
.ends

* rc_cell: one of each primitive, for the capacitance comparison with Magic
.subckt rc_cell bias gate drain out vss
XM1 drain gate vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XR1 bias gate vss rppd w=0.5u l=10u m=1 b=0
XC1 out drain cap_cmim w=10u l=10u m=1
.ends

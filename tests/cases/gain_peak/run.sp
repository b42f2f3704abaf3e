* two parallel RLC tanks driven by transconductances, in the form of the sp bench's differential drive
vinp inp 0 dc 0 ac 0.5
vinn inn 0 dc 0 ac 0.5 180
g_outp 0 outp inp inn 1m
g_outn 0 outn inn inp 1m
l_outp outp 0 6n
c_outp outp 0 0.7p
r_outp outp 0 1k
l_outn outn 0 6n
c_outn outn 0 0.7p
r_outn outn 0 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 33 2.40e9 2.48e9
wrdata sp_a_diff.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end

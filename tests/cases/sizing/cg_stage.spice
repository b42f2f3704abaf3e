* one common-gate stage with ideal passives, for the noise-factor equation
* The gate sits at a fixed bias, the source is resonated by an ideal inductor and the
* drain load is a noiseless resistor beside an ideal inductor to the supply.
.param r_s=50 r_load=500 l_source=6n
Vsupply vdd 0 dc {vdd}
Vgate gate 0 dc {vgate}
Vin drive 0 dc 0 ac 1
Rs drive source {r_s} noisy=0
Ls source 0 {l_source}
xm drain gate source 0 sg13_lv_nmos w=100u l=0.13u ng=20
Ld drain vdd 10u
Rload drain vdd {r_load} noisy=0
.control
op
let id_ua = 1e6 * @n.xm.nsg13_lv_nmos[ids]
print id_ua
noise v(drain) vin lin 1 2.44e9 2.44e9
setplot noise1
let s_in = inoise_spectrum * inoise_spectrum
print s_in
.endc

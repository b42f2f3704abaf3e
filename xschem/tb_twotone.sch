v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-tone intermodulation: Vtone_low and Vtone_high in series drive the balun with tones 10 MHz apart about each centre.
Each run settles for 150 ns from the operating point and then records 200 ns, exactly one period of the 5 MHz grid
that holds both tones and both third-order products, so twotone_post.py reads them on exact bins with no window.} -640 -560 0 0 0.3 0.3 {}
C {ccc_lna.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -100 10 0 0 {name=p1 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 30 0 0 {name=p2 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 50 0 0 {name=p5 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 100 10 0 1 {name=p3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 30 0 1 {name=p4 sig_type=std_logic lab=outn}
C {lab_pin.sym} 100 50 0 1 {name=p6 sig_type=std_logic lab=vdd}
C {gnd.sym} 100 70 0 0 {name=l1 lab=GND}
C {vsource.sym} -520 -260 0 0 {name=Vsupply value="dc \{vdd\}" savecurrent=false}
C {lab_pin.sym} -520 -290 1 0 {name=p7 sig_type=std_logic lab=vdd}
C {gnd.sym} -520 -230 0 0 {name=l2 lab=GND}
C {isource.sym} -400 -260 0 0 {name=Iref value="dc \{ibias\}"}
C {lab_pin.sym} -400 -290 1 0 {name=p8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 -230 3 0 {name=p9 sig_type=std_logic lab=ibias}
C {capa.sym} -400 170 0 0 {name=Cpad_inp value=\{c_pad\} m=1}
C {lab_pin.sym} -400 140 1 0 {name=p10 sig_type=std_logic lab=inp}
C {gnd.sym} -400 200 0 0 {name=l3 lab=GND}
C {capa.sym} -300 170 0 0 {name=Cpad_inn value=\{c_pad\} m=1}
C {lab_pin.sym} -300 140 1 0 {name=p11 sig_type=std_logic lab=inn}
C {gnd.sym} -300 200 0 0 {name=l4 lab=GND}
C {res.sym} 300 170 0 0 {name=Rmixer value=\{r_mixer\} m=1}
C {lab_pin.sym} 300 140 1 0 {name=p12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 200 3 0 {name=p13 sig_type=std_logic lab=outn}
C {capa.sym} 400 170 0 0 {name=Cmixer_outp value=\{c_mixer\} m=1}
C {lab_pin.sym} 400 140 1 0 {name=p14 sig_type=std_logic lab=outp}
C {gnd.sym} 400 200 0 0 {name=l5 lab=GND}
C {capa.sym} 500 170 0 0 {name=Cmixer_outn value=\{c_mixer\} m=1}
C {lab_pin.sym} 500 140 1 0 {name=p15 sig_type=std_logic lab=outn}
C {gnd.sym} 500 200 0 0 {name=l6 lab=GND}
C {vsource.sym} -880 340 0 0 {name=Vtone_high value="dc 0 sin(0 0 2.445e9)" savecurrent=false}
C {lab_pin.sym} -880 310 1 0 {name=p16 sig_type=std_logic lab=drive}
C {vsource.sym} -880 460 0 0 {name=Vtone_low value="dc 0 sin(0 0 2.435e9)" savecurrent=false}
C {lab_pin.sym} -880 370 3 0 {name=p21 sig_type=std_logic lab=tone}
C {lab_pin.sym} -880 430 1 0 {name=p22 sig_type=std_logic lab=tone}
C {gnd.sym} -880 490 0 0 {name=l7 lab=GND}
C {res.sym} -640 280 0 0 {name=Rsource_inp value=\{r_source\} m=1}
C {lab_pin.sym} -640 250 1 0 {name=p17 sig_type=std_logic lab=inp}
N -640 310 -640 370 {lab=#net1}
C {vcvs.sym} -640 400 0 0 {name=Ebalun_inp value=0.5}
C {lab_pin.sym} -680 380 0 0 {name=p18 sig_type=std_logic lab=drive}
C {gnd.sym} -680 420 0 0 {name=l8 lab=GND}
C {gnd.sym} -640 430 0 0 {name=l9 lab=GND}
C {res.sym} -480 280 0 0 {name=Rsource_inn value=\{r_source\} m=1}
C {lab_pin.sym} -480 250 1 0 {name=p19 sig_type=std_logic lab=inn}
N -480 310 -480 370 {lab=#net2}
C {vcvs.sym} -480 400 0 0 {name=Ebalun_inn value=-0.5}
C {lab_pin.sym} -520 380 0 0 {name=p20 sig_type=std_logic lab=drive}
C {gnd.sym} -520 420 0 0 {name=l10 lab=GND}
C {gnd.sym} -480 430 0 0 {name=l11 lab=GND}
C {code_shown.sym} -640 -1040 0 0 {name=LOADS only_toplevel=true
value="
.param c_pad=100f
.param r_mixer=2k c_mixer=200f
.param r_source=50
.csparam r_differential=\{2*r_source\}
"}
C {code_shown.sym} -640 -880 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 1000 -1040 0 0 {name=NGSPICE only_toplevel=true
value="
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the time column needs 10 digits to read as evenly spaced
set numdgt=10

* The products at the lowest level are 0.1 uV or less on outputs that sit at vdd, so Newton
* must converge far below the default reltol and vntol. The large trtol keeps the truncation-error
* control from shortening steps, so that every step is 4 ps, because one uneven step puts
* numerical intermodulation close to the products. 4 ps reads the intercept within 0.1 dB of
* 2.5 ps, and 5 ps does not.
* The sources have no block capacitor, because the inputs sit at 0 V through L_s. A 1 uF block
* let Newton fail now and then at this reltol, which cut the step.
* KLU solves the extracted netlist in about 70% of Sparse's time, with the same waveforms to 1e-10 V
* on a 200 ns run at tt. It is set here, not in the signoff configuration, because .noise refuses it.
option reltol=1e-7 vntol=1e-9 trtol=700 klu
save v(drive) v(outp) v(outn)

* The slope is checked at the centre between -45 and -35 dBm, below the level where fifth-order
* terms show at the slow hot corners. The band edges run at -30 dBm alone, because at -35 dBm their
* products came within 15 dB of the numerical floor of the extracted netlist.
foreach centre 2400 2440 2480
  foreach level -45 -35 -30
    if (($centre = 2440) & ($level < -32)) | (($centre <> 2440) & ($level = -30))
      let amplitude = sqrt(8 * r_differential * 10^(($level - 30) / 10))
      let f_low = $centre * 1e6 - 5e6
      let f_high = $centre * 1e6 + 5e6
      alter @vtone_low[sin] = [ 0 $&amplitude $&f_low ]
      alter @vtone_high[sin] = [ 0 $&amplitude $&f_high ]
      tran 25p 350n 150n 4p
      linearize v(drive) v(outp) v(outn)
      wrdata twotone_\{$centre\}_\{$level\}.txt v(drive) v(outp) v(outn)
      destroy all
    end
  end
end
.endc
"}

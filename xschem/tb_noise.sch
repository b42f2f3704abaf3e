v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Noise figure through a noiseless ideal balun: Vdrive feeds +1/2 and -1/2 of itself to the two 50 ohm sources.
The source resistors and the mixer load carry noisy=0, and the control script adds the source noise at T0 = 290 K
itself, F = 1 + S_in / (4 k T0 R) with R the two source resistors in series. Never hold the source at 290 K with temp=
on a resistor, because ngspice 45 reads it as an offset from TNOM.} -640 -560 0 0 0.3 0.3 {}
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
C {res.sym} 300 170 0 0 {name=Rmixer value="\{r_mixer\} noisy=0" m=1}
C {lab_pin.sym} 300 140 1 0 {name=p12 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 200 3 0 {name=p13 sig_type=std_logic lab=outn}
C {capa.sym} 400 170 0 0 {name=Cmixer_outp value=\{c_mixer\} m=1}
C {lab_pin.sym} 400 140 1 0 {name=p14 sig_type=std_logic lab=outp}
C {gnd.sym} 400 200 0 0 {name=l5 lab=GND}
C {capa.sym} 500 170 0 0 {name=Cmixer_outn value=\{c_mixer\} m=1}
C {lab_pin.sym} 500 140 1 0 {name=p15 sig_type=std_logic lab=outn}
C {gnd.sym} 500 200 0 0 {name=l6 lab=GND}
C {vsource.sym} -880 400 0 0 {name=Vdrive value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -880 370 1 0 {name=p16 sig_type=std_logic lab=drive}
C {gnd.sym} -880 430 0 0 {name=l7 lab=GND}
C {res.sym} -640 280 0 0 {name=Rsource_inp value="\{r_source\} noisy=0" m=1}
C {lab_pin.sym} -640 250 1 0 {name=p17 sig_type=std_logic lab=inp}
C {capa.sym} -640 340 0 0 {name=Cblock_inp value=\{c_block\} m=1}
C {vcvs.sym} -640 400 0 0 {name=Ebalun_inp value=0.5}
C {lab_pin.sym} -680 380 0 0 {name=p18 sig_type=std_logic lab=drive}
C {gnd.sym} -680 420 0 0 {name=l8 lab=GND}
C {gnd.sym} -640 430 0 0 {name=l9 lab=GND}
C {res.sym} -480 280 0 0 {name=Rsource_inn value="\{r_source\} noisy=0" m=1}
C {lab_pin.sym} -480 250 1 0 {name=p19 sig_type=std_logic lab=inn}
C {capa.sym} -480 340 0 0 {name=Cblock_inn value=\{c_block\} m=1}
C {vcvs.sym} -480 400 0 0 {name=Ebalun_inn value=-0.5}
C {lab_pin.sym} -520 380 0 0 {name=p20 sig_type=std_logic lab=drive}
C {gnd.sym} -520 420 0 0 {name=l10 lab=GND}
C {gnd.sym} -480 430 0 0 {name=l11 lab=GND}
C {code_shown.sym} -640 -1040 0 0 {name=LOADS only_toplevel=true
value="
.param c_pad=100f
.param r_mixer=2k c_mixer=200f
.param r_source=50 c_block=1u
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

* The gain is checked first, because ngspice gives inoise = 0, and so NF = 0 dB,
* for a block whose output does not follow the source.
ac lin 33 2.40e9 2.48e9
if vecmin(mag(v(outp,outn) / v(drive))) lt 1e-3
  echo Error: no signal from vdrive reaches v(outp,outn)
else
  noise v(outp,outn) vdrive lin 33 2.40e9 2.48e9
  setplot previous

  * source noise at T0
  let boltzmann = 1.380649e-23
  let t0 = 290
  let source_noise = 4 * boltzmann * t0 * r_differential
  let nf = 10 * log10(1 + inoise_spectrum^2 / source_noise)

  * worst in band, and at 2.44 GHz
  * A grid without 2.44 GHz divides by zero here, which ngspice reports as an error.
  let nf_max_db = vecmax(nf)
  let centre = abs(frequency - 2.44e9) lt 1e3
  let nf_db = mean(nf * centre) / mean(centre)
  print nf_max_db
  print nf_db
end
.endc
"}

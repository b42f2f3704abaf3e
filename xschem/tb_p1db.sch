v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gain compression at 2.44 GHz. Vdrive is one tone through the ideal balun of the noise bench, so its amplitude is the
EMF of a 100 ohm differential source. The control script raises the available power in 1 dB steps and runs one transient
per step. Each records a whole number of periods once the tanks have settled, and p1db_post.py finds the 1 dB point.} -640 -560 0 0 0.3 0.3 {}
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
C {vsource.sym} -880 400 0 0 {name=Vdrive value="dc 0 sin(0 0 2.44e9)" savecurrent=false}
C {lab_pin.sym} -880 370 1 0 {name=p16 sig_type=std_logic lab=drive}
C {gnd.sym} -880 430 0 0 {name=l7 lab=GND}
C {res.sym} -640 280 0 0 {name=Rsource_inp value=\{r_source\} m=1}
C {lab_pin.sym} -640 250 1 0 {name=p17 sig_type=std_logic lab=inp}
C {capa.sym} -640 340 0 0 {name=Cblock_inp value=\{c_block\} m=1}
C {vcvs.sym} -640 400 0 0 {name=Ebalun_inp value=0.5}
C {lab_pin.sym} -680 380 0 0 {name=p18 sig_type=std_logic lab=drive}
C {gnd.sym} -680 420 0 0 {name=l8 lab=GND}
C {gnd.sym} -640 430 0 0 {name=l9 lab=GND}
C {res.sym} -480 280 0 0 {name=Rsource_inn value=\{r_source\} m=1}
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
.csparam p_start_dbm=-25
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
* wrdata writes 8 decimals by default, which jitters the time steps of a record beyond what
* tones.read_record takes as evenly spaced
set numdgt=10
* KLU as in tb_twotone.sch
option reltol=1e-4 klu
save v(drive) v(outp) v(outn)

* 34 steps of 1 dB from p_start_dbm
* Each step settles for 20 ns and then records 25 periods of 2.44 GHz (10.2459 ns), 32 samples a period.
* Under a large drive the gate bias drifts on with a time constant near 100 ns. Against 300 ns of
* settling with reltol=1e-5 and a 2.5 ps step, these settings read P1dB within 0.1 dB (schematic, tt
* and ss_hot) in a thirtieth of the time, and 50 ns of settling would gain about 0.02 dB.
foreach step 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33
  let p_dbm = p_start_dbm + $step
  let amplitude = sqrt(8 * r_differential * 1e-3 * 10^(p_dbm / 10))
  alter @vdrive[sin] = [ 0 $&amplitude 2.44e9 ]
  tran 12.807377049p 30.245901639n 20n 10p
  linearize v(drive) v(outp) v(outn)
  wrdata p1db_\{$step\}.txt v(drive) v(outp) v(outn)
  destroy all
end
.endc
"}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating point of the LNA with the pad and mixer loads of the specification.
The supply current includes the reference current, which is drawn from vdd.} -640 -500 0 0 0.3 0.3 {}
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
C {code_shown.sym} -640 -840 0 0 {name=LOADS only_toplevel=true
value="
.param c_pad=100f
.param r_mixer=2k c_mixer=200f
"}
C {code_shown.sym} -640 -700 0 0 {name=MODELS only_toplevel=true
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
"}
C {code_shown.sym} 200 -840 0 0 {name=NGSPICE only_toplevel=true
value="
.control
set num_threads=1
op
let idd_ma = -1000 * i(vsupply)
print idd_ma
.endc
"}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Small-signal bench with a 50 ohm port on each pin. Each port is DC-blocked by Cport so that the bias is that of the op bench.
The control script first drives each of the four ports in turn with every port terminated (configuration B, for S12 and K).
It then opens the output ports and drives the inputs alone and differentially, so that S11, gain and balance see
the mixer load alone (configuration A). sp_post.py turns the written vectors into the figures.} -640 -560 0 0 0.3 0.3 {}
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
C {res.sym} -640 280 0 0 {name=Rport_inp value=\{r_port\} m=1}
C {lab_pin.sym} -640 250 1 0 {name=p16 sig_type=std_logic lab=inp}
C {capa.sym} -640 340 0 0 {name=Cport_inp value=\{c_block\} m=1}
C {vsource.sym} -640 400 0 0 {name=Vport_inp value="dc 0 ac 0" savecurrent=false}
C {gnd.sym} -640 430 0 0 {name=l7 lab=GND}
C {res.sym} -540 280 0 0 {name=Rport_inn value=\{r_port\} m=1}
C {lab_pin.sym} -540 250 1 0 {name=p17 sig_type=std_logic lab=inn}
C {capa.sym} -540 340 0 0 {name=Cport_inn value=\{c_block\} m=1}
C {vsource.sym} -540 400 0 0 {name=Vport_inn value="dc 0 ac 0" savecurrent=false}
C {gnd.sym} -540 430 0 0 {name=l8 lab=GND}
C {res.sym} 640 280 0 0 {name=Rport_outp value=\{r_port\} m=1}
C {lab_pin.sym} 640 250 1 0 {name=p18 sig_type=std_logic lab=outp}
C {capa.sym} 640 340 0 0 {name=Cport_outp value=\{c_block\} m=1}
C {vsource.sym} 640 400 0 0 {name=Vport_outp value="dc 0 ac 0" savecurrent=false}
C {gnd.sym} 640 430 0 0 {name=l9 lab=GND}
C {res.sym} 740 280 0 0 {name=Rport_outn value=\{r_port\} m=1}
C {lab_pin.sym} 740 250 1 0 {name=p19 sig_type=std_logic lab=outn}
C {capa.sym} 740 340 0 0 {name=Cport_outn value=\{c_block\} m=1}
C {vsource.sym} 740 400 0 0 {name=Vport_outn value="dc 0 ac 0" savecurrent=false}
C {gnd.sym} 740 430 0 0 {name=l10 lab=GND}
C {code_shown.sym} -640 -1040 0 0 {name=LOADS only_toplevel=true
value="
.param c_pad=100f
.param r_mixer=2k c_mixer=200f
.param r_port=50 c_block=1u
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
set vectors = ( v(inp) v(inn) v(outp) v(outn) i(vport_inp) i(vport_inn) i(vport_outp) i(vport_outn) )

* B: four terminated ports, each driven in turn
foreach port inp inn outp outn
  alter vport_\{$port\} acmag = 1
  ac lin 33 2.40e9 2.48e9
  wrdata sp_b_\{$port\}_band.txt $vectors
  ac dec 40 1e6 10e9
  wrdata sp_b_\{$port\}_wide.txt $vectors
  alter vport_\{$port\} acmag = 0
end

* A: output ports open, mixer load alone
alter rport_outp = 1e12
alter rport_outn = 1e12
foreach port inp inn
  alter vport_\{$port\} acmag = 1
  ac lin 33 2.40e9 2.48e9
  wrdata sp_a_\{$port\}.txt $vectors
  alter vport_\{$port\} acmag = 0
end
alter vport_inp acmag = 1
alter vport_inn acmag = 1
alter vport_inn acphase = 180
ac lin 33 2.40e9 2.48e9
wrdata sp_a_diff.txt $vectors
.endc
"}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MWa
L=0.19
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l97 sig_type=std_logic lab=sna}
C {lab_pin.sym} -20 0 0 0 {name=l98 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 20 -30 0 0 {name=l99 sig_type=std_logic lab=wbla}
C {lab_pin.sym} 20 0 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MRa
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l102 sig_type=std_logic lab=sna}
C {lab_pin.sym} 220 30 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l104 sig_type=std_logic lab=0}
C {capa.sym} 100 200 0 0 {name=CWa m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 170 0 0 {name=l105 sig_type=std_logic lab=sna}
C {lab_pin.sym} 100 230 0 0 {name=l106 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=MWb
L=0.19
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l107 sig_type=std_logic lab=snb}
C {lab_pin.sym} 380 0 0 0 {name=l108 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 420 -30 0 0 {name=l109 sig_type=std_logic lab=wblb}
C {lab_pin.sym} 420 0 0 0 {name=l110 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MRb
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l112 sig_type=std_logic lab=snb}
C {lab_pin.sym} 620 30 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l114 sig_type=std_logic lab=0}
C {capa.sym} 500 200 0 0 {name=CWb m=1 value=0.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 170 0 0 {name=l115 sig_type=std_logic lab=snb}
C {lab_pin.sym} 500 230 0 0 {name=l116 sig_type=std_logic lab=0}
C {vsource.sym} 0 400 0 0 {name=VDD value="dc 1.8" savecurrent=false}
C {lab_pin.sym} 0 370 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 430 0 0 {name=l118 sig_type=std_logic lab=0}
C {vsource.sym} 200 400 0 0 {name=VWWL value="pwl(0 1.8 0.8n 1.8 1n -0.3 10.6n -0.3 10.8n 1.8 20.8n 1.8 21n -0.3 30.6n -0.3 30.8n 1.8)" savecurrent=false}
C {lab_pin.sym} 200 370 0 0 {name=l119 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 200 430 0 0 {name=l120 sig_type=std_logic lab=0}
C {vsource.sym} 400 400 0 0 {name=VWBLA value="pwl(0 1.8 31n 1.8 31.2n 0)" savecurrent=false}
C {lab_pin.sym} 400 370 0 0 {name=l121 sig_type=std_logic lab=wbla}
C {lab_pin.sym} 400 430 0 0 {name=l122 sig_type=std_logic lab=0}
C {vsource.sym} 600 400 0 0 {name=VWBLB value="pwl(0 1.8 11n 1.8 11.2n 0 31n 0 31.2n 1.8)" savecurrent=false}
C {lab_pin.sym} 600 370 0 0 {name=l123 sig_type=std_logic lab=wblb}
C {lab_pin.sym} 600 430 0 0 {name=l124 sig_type=std_logic lab=0}
C {code_shown.sym} 0 600 0 0 {name=MODELS only_toplevel=false value=".lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-18 chgtol=1e-20
.temp 27"}

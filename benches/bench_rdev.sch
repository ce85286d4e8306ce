v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l87 sig_type=std_logic lab=rbl}
C {lab_pin.sym} -20 0 0 0 {name=l88 sig_type=std_logic lab=sn}
C {lab_pin.sym} 20 30 0 0 {name=l89 sig_type=std_logic lab=rwl}
C {lab_pin.sym} 20 0 0 0 {name=l90 sig_type=std_logic lab=0}
C {vsource.sym} -200 200 0 0 {name=VSN value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -200 170 0 0 {name=l91 sig_type=std_logic lab=sn}
C {lab_pin.sym} -200 230 0 0 {name=l92 sig_type=std_logic lab=0}
C {vsource.sym} 0 200 0 0 {name=VRBL value="dc 1.8" savecurrent=false}
C {lab_pin.sym} 0 170 0 0 {name=l93 sig_type=std_logic lab=rbl}
C {lab_pin.sym} 0 230 0 0 {name=l94 sig_type=std_logic lab=0}
C {vsource.sym} 200 200 0 0 {name=VRWL value="dc 1.8" savecurrent=false}
C {lab_pin.sym} 200 170 0 0 {name=l95 sig_type=std_logic lab=rwl}
C {lab_pin.sym} 200 230 0 0 {name=l96 sig_type=std_logic lab=0}
C {code_shown.sym} 0 400 0 0 {name=MODELS only_toplevel=false value=".lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-18 chgtol=1e-20
.temp 27"}

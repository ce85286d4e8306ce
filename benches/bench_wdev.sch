v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=sn1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=nw}
C {vsource.sym} 20 160 0 0 {name=VM1 value="0" savecurrent=false}
C {lab_pin.sym} 20 130 0 0 {name=l5 sig_type=std_logic lab=snx}
C {lab_pin.sym} 20 190 0 0 {name=l6 sig_type=std_logic lab=sn1}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=M2
L=0.18
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=sn2}
C {lab_pin.sym} 180 0 0 0 {name=l8 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=nw}
C {vsource.sym} 220 160 0 0 {name=VM2 value="0" savecurrent=false}
C {lab_pin.sym} 220 130 0 0 {name=l11 sig_type=std_logic lab=snx}
C {lab_pin.sym} 220 190 0 0 {name=l12 sig_type=std_logic lab=sn2}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 400 0 0 0 {name=M3
L=0.19
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l13 sig_type=std_logic lab=sn3}
C {lab_pin.sym} 380 0 0 0 {name=l14 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 420 -30 0 0 {name=l15 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 420 0 0 0 {name=l16 sig_type=std_logic lab=nw}
C {vsource.sym} 420 160 0 0 {name=VM3 value="0" savecurrent=false}
C {lab_pin.sym} 420 130 0 0 {name=l17 sig_type=std_logic lab=snx}
C {lab_pin.sym} 420 190 0 0 {name=l18 sig_type=std_logic lab=sn3}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 600 0 0 0 {name=M4
L=0.2
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 620 30 0 0 {name=l19 sig_type=std_logic lab=sn4}
C {lab_pin.sym} 580 0 0 0 {name=l20 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 620 -30 0 0 {name=l21 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 620 0 0 0 {name=l22 sig_type=std_logic lab=nw}
C {vsource.sym} 620 160 0 0 {name=VM4 value="0" savecurrent=false}
C {lab_pin.sym} 620 130 0 0 {name=l23 sig_type=std_logic lab=snx}
C {lab_pin.sym} 620 190 0 0 {name=l24 sig_type=std_logic lab=sn4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 800 0 0 0 {name=M5
L=0.25
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l25 sig_type=std_logic lab=sn5}
C {lab_pin.sym} 780 0 0 0 {name=l26 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 820 -30 0 0 {name=l27 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=nw}
C {vsource.sym} 820 160 0 0 {name=VM5 value="0" savecurrent=false}
C {lab_pin.sym} 820 130 0 0 {name=l29 sig_type=std_logic lab=snx}
C {lab_pin.sym} 820 190 0 0 {name=l30 sig_type=std_logic lab=sn5}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=M6
L=0.35
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l31 sig_type=std_logic lab=sn6}
C {lab_pin.sym} 980 0 0 0 {name=l32 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 1020 -30 0 0 {name=l33 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 1020 0 0 0 {name=l34 sig_type=std_logic lab=nw}
C {vsource.sym} 1020 160 0 0 {name=VM6 value="0" savecurrent=false}
C {lab_pin.sym} 1020 130 0 0 {name=l35 sig_type=std_logic lab=snx}
C {lab_pin.sym} 1020 190 0 0 {name=l36 sig_type=std_logic lab=sn6}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 0 0 0 {name=M7
L=0.45
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l37 sig_type=std_logic lab=sn7}
C {lab_pin.sym} 1180 0 0 0 {name=l38 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 1220 -30 0 0 {name=l39 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 1220 0 0 0 {name=l40 sig_type=std_logic lab=nw}
C {vsource.sym} 1220 160 0 0 {name=VM7 value="0" savecurrent=false}
C {lab_pin.sym} 1220 130 0 0 {name=l41 sig_type=std_logic lab=snx}
C {lab_pin.sym} 1220 190 0 0 {name=l42 sig_type=std_logic lab=sn7}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1400 0 0 0 {name=M8
L=0.5
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 0 {name=l43 sig_type=std_logic lab=sn8}
C {lab_pin.sym} 1380 0 0 0 {name=l44 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 1420 -30 0 0 {name=l45 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 1420 0 0 0 {name=l46 sig_type=std_logic lab=nw}
C {vsource.sym} 1420 160 0 0 {name=VM8 value="0" savecurrent=false}
C {lab_pin.sym} 1420 130 0 0 {name=l47 sig_type=std_logic lab=snx}
C {lab_pin.sym} 1420 190 0 0 {name=l48 sig_type=std_logic lab=sn8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1600 0 0 0 {name=M9
L=0.75
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l49 sig_type=std_logic lab=sn9}
C {lab_pin.sym} 1580 0 0 0 {name=l50 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 1620 -30 0 0 {name=l51 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 1620 0 0 0 {name=l52 sig_type=std_logic lab=nw}
C {vsource.sym} 1620 160 0 0 {name=VM9 value="0" savecurrent=false}
C {lab_pin.sym} 1620 130 0 0 {name=l53 sig_type=std_logic lab=snx}
C {lab_pin.sym} 1620 190 0 0 {name=l54 sig_type=std_logic lab=sn9}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 0 0 0 {name=M10
L=1
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l55 sig_type=std_logic lab=sn10}
C {lab_pin.sym} 1780 0 0 0 {name=l56 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 1820 -30 0 0 {name=l57 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 1820 0 0 0 {name=l58 sig_type=std_logic lab=nw}
C {vsource.sym} 1820 160 0 0 {name=VM10 value="0" savecurrent=false}
C {lab_pin.sym} 1820 130 0 0 {name=l59 sig_type=std_logic lab=snx}
C {lab_pin.sym} 1820 190 0 0 {name=l60 sig_type=std_logic lab=sn10}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=M11
L=1.5
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 0 {name=l61 sig_type=std_logic lab=sn11}
C {lab_pin.sym} 1980 0 0 0 {name=l62 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 2020 -30 0 0 {name=l63 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 2020 0 0 0 {name=l64 sig_type=std_logic lab=nw}
C {vsource.sym} 2020 160 0 0 {name=VM11 value="0" savecurrent=false}
C {lab_pin.sym} 2020 130 0 0 {name=l65 sig_type=std_logic lab=snx}
C {lab_pin.sym} 2020 190 0 0 {name=l66 sig_type=std_logic lab=sn11}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 0 0 0 {name=M12
L=2
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2220 30 0 0 {name=l67 sig_type=std_logic lab=sn12}
C {lab_pin.sym} 2180 0 0 0 {name=l68 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 2220 -30 0 0 {name=l69 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 2220 0 0 0 {name=l70 sig_type=std_logic lab=nw}
C {vsource.sym} 2220 160 0 0 {name=VM12 value="0" savecurrent=false}
C {lab_pin.sym} 2220 130 0 0 {name=l71 sig_type=std_logic lab=snx}
C {lab_pin.sym} 2220 190 0 0 {name=l72 sig_type=std_logic lab=sn12}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2400 0 0 0 {name=M13
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 2420 30 0 0 {name=l73 sig_type=std_logic lab=sn13}
C {lab_pin.sym} 2380 0 0 0 {name=l74 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 2420 -30 0 0 {name=l75 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 2420 0 0 0 {name=l76 sig_type=std_logic lab=nw}
C {vsource.sym} 2420 160 0 0 {name=VM13 value="0" savecurrent=false}
C {lab_pin.sym} 2420 130 0 0 {name=l77 sig_type=std_logic lab=snx}
C {lab_pin.sym} 2420 190 0 0 {name=l78 sig_type=std_logic lab=sn13}
C {vsource.sym} 0 400 0 0 {name=VSNX value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 0 370 0 0 {name=l79 sig_type=std_logic lab=snx}
C {lab_pin.sym} 0 430 0 0 {name=l80 sig_type=std_logic lab=0}
C {vsource.sym} 200 400 0 0 {name=VWWL value="dc 1.8 pulse(-0.3 1.8 1n 200p 200p 10n 20n)" savecurrent=false}
C {lab_pin.sym} 200 370 0 0 {name=l81 sig_type=std_logic lab=wwl}
C {lab_pin.sym} 200 430 0 0 {name=l82 sig_type=std_logic lab=0}
C {vsource.sym} 400 400 0 0 {name=VWBL value="dc 0" savecurrent=false}
C {lab_pin.sym} 400 370 0 0 {name=l83 sig_type=std_logic lab=wbl}
C {lab_pin.sym} 400 430 0 0 {name=l84 sig_type=std_logic lab=0}
C {vsource.sym} 600 400 0 0 {name=VNW value="dc 1.8" savecurrent=false}
C {lab_pin.sym} 600 370 0 0 {name=l85 sig_type=std_logic lab=nw}
C {lab_pin.sym} 600 430 0 0 {name=l86 sig_type=std_logic lab=0}
C {code_shown.sym} 0 600 0 0 {name=MODELS only_toplevel=false value=".lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-18 chgtol=1e-20
.temp 27"}

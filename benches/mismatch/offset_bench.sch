v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Offset bench: both halves of the pair diode-connected (D = G) and fed the same current IBIAS.
Vos = V(GA) - V(GB) = gate-source voltage difference at equal drain current (input offset of the pair
as a differential pair with an ideal matched load). S and B at ground.
DUT subcircuit dut_pair (DUTFILE) is written by analysis/mismatch_mc.tcl from the extracted layout:
one kit device per finger, each with a 0 V-nominal gate source that carries that finger's
gradient + edge shift, altered per Monte Carlo sample.} -300 -260 0 0 0.2 0.2 {}
C {dut_pair.sym} 100 0 0 0 {name=1 spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 20 0 0 {name=l2 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 40 0 0 {name=l3 sig_type=std_logic lab=GA}
C {lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=GB}
C {lab_pin.sym} 20 80 0 0 {name=l5 sig_type=std_logic lab=0}
C {lab_pin.sym} 20 100 0 0 {name=l6 sig_type=std_logic lab=0}
C {isource.sym} -200 0 0 0 {name=IA value=IBIAS}
C {lab_pin.sym} -200 -30 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} -200 30 0 0 {name=l8 sig_type=std_logic lab=GA}
C {isource.sym} -100 0 0 0 {name=IB value=IBIAS}
C {lab_pin.sym} -100 -30 0 0 {name=l9 sig_type=std_logic lab=0}
C {lab_pin.sym} -100 30 0 0 {name=l10 sig_type=std_logic lab=GB}
C {code_shown.sym} -300 160 0 0 {name=MODELS only_toplevel=false value=".lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include DUTFILE
.option reltol=1e-5 vntol=1e-7"}

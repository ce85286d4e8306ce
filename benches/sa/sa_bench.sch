v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Latch sense amplifier bench (docs/sa.md). DUT sa_dut (DUTFILE, written by analysis/sa_netlist.tcl from the
extracted or the schematic netlist of the cell). Bench-side ideal sources only: supply VDD, sense enable
VCLK (CLK high = evaluate), the two inputs VP (INP, the RBL side) and VN (INN, RBL_ref) at Vcm +/- Vd/2.
QP and QM carry 5 fF each (the next stage). The control script (benches/sa/sa_mc.ctl, filled in by
analysis/sa_mc.tcl) sets temperature, VDD, the clock amplitude, Vcm and Vd, and per Monte Carlo sample the
kit mismatch (mc_source) and the per-finger layout shifts (gate sources of sa_dut).} -420 -300 0 0 0.2 0.2 {}
C {sa_dut.sym} 100 0 0 0 {name=1 spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 20 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 40 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 60 0 0 {name=l4 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 80 0 0 {name=l5 sig_type=std_logic lab=qm}
C {lab_pin.sym} 20 100 0 0 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 120 0 0 {name=l7 sig_type=std_logic lab=outm}
C {lab_pin.sym} 20 140 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -400 0 0 0 {name=VDD value=1.8}
C {lab_pin.sym} -400 -30 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -300 0 0 0 {name=VCLK value="pulse(0 1.8 0.1n 50p 50p 2n 20n)"}
C {lab_pin.sym} -300 -30 0 0 {name=l12 sig_type=std_logic lab=clk}
C {lab_pin.sym} -300 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} -200 0 0 0 {name=VP value=1.2}
C {lab_pin.sym} -200 -30 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} -200 30 0 0 {name=l15 sig_type=std_logic lab=0}
C {vsource.sym} -100 0 0 0 {name=VN value=1.2}
C {lab_pin.sym} -100 -30 0 0 {name=l16 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 30 0 0 {name=l17 sig_type=std_logic lab=0}
C {capa.sym} 300 60 0 0 {name=CQP value=5f}
C {lab_pin.sym} 300 30 0 0 {name=l18 sig_type=std_logic lab=qp}
C {lab_pin.sym} 300 90 0 0 {name=l19 sig_type=std_logic lab=0}
C {capa.sym} 400 60 0 0 {name=CQM value=5f}
C {lab_pin.sym} 400 30 0 0 {name=l20 sig_type=std_logic lab=qm}
C {lab_pin.sym} 400 90 0 0 {name=l21 sig_type=std_logic lab=0}
C {code_shown.sym} -420 160 0 0 {name=MODELS only_toplevel=false value=".lib PDKROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include DUTFILE
.option method=gear"}

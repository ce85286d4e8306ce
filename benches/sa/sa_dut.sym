v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist sa_dut"
template="name=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 180 60 180 {}
L 4 -60 -20 -60 180 {}
L 4 60 -20 60 180 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=CLK dir=in}
L 4 -80 0 -60 0 {}
T {CLK} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=INP dir=in}
L 4 -80 20 -60 20 {}
T {INP} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
L 4 -80 40 -60 40 {}
T {INN} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=QP dir=out}
L 4 -80 60 -60 60 {}
T {QP} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=QM dir=out}
L 4 -80 80 -60 80 {}
T {QM} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=OUTP dir=out}
L 4 -80 100 -60 100 {}
T {OUTP} -55 95 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=OUTM dir=out}
L 4 -80 120 -60 120 {}
T {OUTM} -55 115 0 0 0.15 0.15 {}
B 5 -82.5 137.5 -77.5 142.5 {name=VDD dir=inout}
L 4 -80 140 -60 140 {}
T {VDD} -55 135 0 0 0.15 0.15 {}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
L 4 -80 160 -60 160 {}
T {VSS} -55 155 0 0 0.15 0.15 {}
T {sa_dut: the sense amplifier (extracted or schematic netlist, analysis/sa_netlist.tcl)} -60 -40 0 0 0.15 0.15 {}

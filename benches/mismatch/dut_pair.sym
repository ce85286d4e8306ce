v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist dut_pair"
template="name=1 spiceprefix=X"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 120 60 120 {}
L 4 -60 -20 -60 120 {}
L 4 60 -20 60 120 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=DA dir=inout}
L 4 -80 0 -60 0 {}
T {DA} -55 -5 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=DB dir=inout}
L 4 -80 20 -60 20 {}
T {DB} -55 15 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=GA dir=in}
L 4 -80 40 -60 40 {}
T {GA} -55 35 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=GB dir=in}
L 4 -80 60 -60 60 {}
T {GB} -55 55 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=S dir=inout}
L 4 -80 80 -60 80 {}
T {S} -55 75 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=B dir=inout}
L 4 -80 100 -60 100 {}
T {B} -55 95 0 0 0.15 0.15 {}
T {dut_pair: per-finger pair from the extracted layout (analysis/mismatch_mc.tcl)} -60 -40 0 0 0.15 0.15 {}

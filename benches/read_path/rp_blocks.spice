* Read-path blocks of ucharge-tiles (issue #9, docs/read_path.md). Kit devices only; sizes in um (scale 1u).
* Sizes @NAME@ are filled by rp_deck.tcl from signoff/cellsets/read_path.tsv, the same rows the layouts are
* generated from (one parameter set; the fixed values here are checked against those rows).
* rp_pre: PMOS precharge of one read bit line to VDD. Gate PCB low = precharge. (An NMOS precharge leaves RBL at
* VDD - Vtn(body), at or below the level at which the unselected fresh '1' cells clamp a line being read: the read
* window at ss 1.62 V was then 67 mV at best; to VDD it is ~460 mV; docs/read_path.md "Session 6".)
.subckt rp_pre RBL PCB VDD VSS
XM1 RBL PCB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@PREW@ nf=1 m=1
.ends rp_pre
* rp_eq: one equalizing unit: pull-up pfet (gate EQB, low = on) and pull-down nfet (gate EQ, high = on) on E.
* The ratio of the two sets E; several units share E (the reference storage node) and average their mismatch.
.subckt rp_eq E EQ EQB VDD VSS
XMP E EQB VDD VDD sky130_fd_pr__pfet_01v8 L=@EQPL@ W=@EQPW@ nf=1 m=1
XMN E EQ VSS VSS sky130_fd_pr__nfet_01v8 L=@EQNL@ W=@EQNW@ nf=1 m=1
.ends rp_eq
* rp_ref: reference generator: NEQ equalizing units on the equalized node E, and a reference gain cell: write
* device (the cell's pfet_01v8_hvt 0.42/0.25, gate WREF, low = write) from E onto the reference storage node
* SNREF, read device (the cell's nfet_01v8_lvt, W RDW, its L stretched to RDL so that it draws a fixed fraction of a
* stored '1''s read current) between RBLREF and the reference read word line. RDW = 0.42 um per read column that
* shares the reference line (each adds its rp_iso, latch input and rp_bleq to the line): rp_ref 0.42 (the bench's one
* column), rp_ref_pair 0.84 (a column pair, the array read test; signoff/cellsets/array_read.tsv).
* WREF rises (cell floats, with the cell's release kick and read coupling) before EQ turns the equalizers off.
.subckt rp_ref RBLREF RWLREF EQ EQB WREF SNREF VDD VSS
@EQINST@
XMW SNREF WREF E VDD sky130_fd_pr__pfet_01v8_hvt L=0.25 W=0.42 nf=1 m=1
XMR RBLREF SNREF RWLREF VSS sky130_fd_pr__nfet_01v8_lvt L=@RDL@ W=@RDW@ nf=1 m=1
.ends rp_ref
* rp_sae: sense-enable path from the replica bit line: a load capacitor on RBLREP (nfet gate, CREPW x CREPL, the
* replica's stand-in for the sense amplifier's input load, which the read and reference lines carry), a NOR2
* N1 = NOR(RBLREP, PC) (the precharge resets the whole path: SAE falls with PC, not only once the precharge has
* brought RBLREP back over the first stage's trip), NX = NOT(N1), SAE = NOT(NX) (the latch clock), and the input
* isolation control ISO = NOR(N1, PC), ISOB = NOT(ISO). The input transmission gates (rp_iso: nfet gate ISO, pfet
* gate ISOB) are open only while PC is low and the sense has not begun: they close with the rise of SAE (the nfet
* when N1 rises, one gate delay before SAE, the pfet with SAE), so the latch inputs follow the bit lines until the
* moment of sensing, and they stay closed through the precharge and the latch reset, whose kick on the latch
* inputs (up to 144 mV above VDD on the lines with the gates reopened by PC, session 7) stays off the bit lines;
* they reopen when PC falls (the ISO NOR's wide series pfets: within ~0.1 ns, before the word line), the inputs
* precharged to VDD meanwhile by rp_iso's own PMOS.
.subckt rp_sae RBLREP PC SAE ISO ISOB VDD VSS
XP1 N1 RBLREP N1A VDD sky130_fd_pr__pfet_01v8 L=@I1PL@ W=@I1PW@ nf=1 m=1
XP1B N1A PC VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@I1RPW@ nf=1 m=1
XN1 N1 RBLREP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=@I1NW@ nf=1 m=1
XN1B N1 PC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=@I1RNW@ nf=1 m=1
XP4 NX N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@I4PW@ nf=1 m=1
XN4 NX N1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=@I4NW@ nf=1 m=1
XP2 ISO N1 ISOA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@I2PW@ nf=1 m=1
XP2B ISOA PC VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@I2RPW@ nf=1 m=1
XN2 ISO N1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=@I2NW@ nf=1 m=1
XN2B ISO PC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=@I2RNW@ nf=1 m=1
XP3 SAE NX VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@I3PW@ nf=1 m=1
XN3 SAE NX VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=@I3NW@ nf=1 m=1
XP5 ISOB ISO VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@I5PW@ nf=1 m=1
XN5 ISOB ISO VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=@I5NW@ nf=1 m=1
XCR VSS RBLREP VSS VSS sky130_fd_pr__nfet_01v8 L=@CREPL@ W=@CREPW@ nf=1 m=1
.ends rp_sae
* rp_iso: input isolation of the sense amplifier: a transmission gate per input (nfet_01v8_lvt gate ISO, pfet_01v8
* gate ISOB, both W = ISOW; the lvt nfet conducts at the ~1 V line level at VDD 1.62 V where a standard nfet is off),
* so the latch's kickback lands on its own inputs and not on the high-impedance bit lines. Each input also has
* its own PMOS precharge to VDD (gate PCBI = NOT PC from the block's inverter, W = IPREW: restores the inputs that the
* latch left near 0 V while the gates are closed, to the lines' precharge level, so that reopening the gates when PC
* falls moves no charge) and a kick-compensation capacitor (nfet gate on the input, source/drain on SAE, CHW x CHL):
* when SAE rises it lifts both inputs while the latch's tail pulls them down through the pair's Cgs, keeping the
* input common mode (and the decision time) up; it is common mode, and it stops coupling once SAE is above the
* input minus Vt.
.subckt rp_iso RBL RBLREF INP INN ISO ISOB PC SAE VDD VSS
XNA RBL ISO INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=@ISOW@ nf=1 m=1
XPA RBL ISOB INP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@ISOW@ nf=1 m=1
XNB RBLREF ISO INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=@ISOW@ nf=1 m=1
XPB RBLREF ISOB INN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@ISOW@ nf=1 m=1
XIP PCBI PC VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@IPCPW@ nf=1 m=1
XIN PCBI PC VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=@IPCNW@ nf=1 m=1
XQA INP PCBI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@IPREW@ nf=1 m=1
XQB INN PCBI VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@IPREW@ nf=1 m=1
XCA SAE INP SAE VSS sky130_fd_pr__nfet_01v8 L=@CHL@ W=@CHW@ nf=1 m=1
XCB SAE INN SAE VSS sky130_fd_pr__nfet_01v8 L=@CHL@ W=@CHW@ nf=1 m=1
.ends rp_iso
* rp_bleq: bit-line equalizer: two pfets (gate EQB, on with the precharge) join RBL, RBL_ref and RBL_rep, so that
* the read, reference and replica lines start every read from the same level whatever the previous read left
* (the NMOS precharge alone leaves a history-dependent shortfall).
.subckt rp_bleq RBL RBLREF RBLREP EQB VDD
XEA RBL EQB RBLREF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@BLEQW@ nf=1 m=1
XEB RBLREP EQB RBLREF VDD sky130_fd_pr__pfet_01v8 L=0.15 W=@BLEQW@ nf=1 m=1
.ends rp_bleq

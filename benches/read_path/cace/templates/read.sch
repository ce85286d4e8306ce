v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/code_shown.sym} 0 0 0 0 {name=TESTBENCH only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{DUT_path\}
.include CACE\{templates\}/rp_bench.spice
* The read bench of docs/read_path.md (rp_deck.tcl, every block extracted: rp_ext.tcl -kinds ext), two read
* cycles per run (cycle 1 reads a stored '1' in row 10, cycle 2 - from 8.5 ns - reads row 5, the cell under test),
* for the two held states: a weak '0' (0.9 V over a 0.8 V background) and a '1' (VDD over fresh '1's at VDD+0.25 V).
* Figures of cycle 2, the worst of the two states, in base units (V, s; CACE scales the limits by the unit):
*  margin  differential at the latch inputs (INP-INN, signed towards the right answer) at SAE (VDD/2 rise);
*          a wrong read (wrong output past VDD/2, no decision, latch not reset before cycle 2) counts as min(margin, 0)
*  rcyc    read cycle = t_wl + t_dev + t_sa + t_pre (rp_run.tcl) = right output at VDD/2 - (8.5+0.2 ns) + 1.5 ns;
*          1 s written for a wrong read (censored: no right decision in the 8.5 ns window, i.e. >8.5 ns)
*  tdev    sense-enable delay: RWL at VDD/2 (fall) to SAE at VDD/2 (rise); 1 s when SAE never rises (censored)
*  gap0    V(RBL) - V(RBL_ref) at SAE, '0' read: the reference below the '0' line
*  gap1    V(RBL_ref) - V(RBL) at SAE, '1' read: the reference above the '1' line
*  gap     min(gap0, gap1): the reference between the two lines (> 0)
*  vsnref  reference storage node SNREF at SAE (lower of the two reads)
*  vref    RBL_ref at SAE (lower of the two reads)
*  lose    highest level of the losing output (QM for a '0', QP for a '1') in cycle 2
.control
set noaskquit
* ---- state '0'
alterparam vdd=CACE\{vdd\}
alterparam vsel=0.9
alterparam vbg=0.8
reset
option temp=CACE\{temperature\}
tran 5p 15.5n 0 20p
let trwl = -1
let tsae = -1
let vrbl = -1
let vref = -1
let vsnref = -1
let vinp = -1
let vinn = -1
let tq = -1
let wmax = -1
let toff = -1
meas tran trwl when v(rwls)=CACE[CACE\{vdd\}/2] fall=1
meas tran tsae when v(sae)=CACE[CACE\{vdd\}/2] rise=1 td=8.5n
meas tran vrbl find v(rbl) at=$&tsae
meas tran vref find v(rblref) at=$&tsae
meas tran vsnref find v(snref) at=$&tsae
meas tran vinp find v(inp) at=$&tsae
meas tran vinn find v(inn) at=$&tsae
meas tran tq when v(qp)=CACE[CACE\{vdd\}/2] rise=1 td=8.5n
meas tran wmax max v(qm) from=8.8n to=15.5n
meas tran toff when v(sae)=CACE[CACE\{vdd\}/2] fall=1
let ok = (toff gt 0) * (toff lt 8.5e-9) * (tq gt 0) * (tsae gt 0) * (tq gt tsae) * (wmax ge 0) * (wmax lt CACE[CACE\{vdd\}/2])
let m = vinp - vinn
if tsae lt 0
  let m = -1
end
let rc = tq - 7.2e-9
let td = tsae - trwl
if ok eq 0
  let rc = 1
  if m gt 0
    let m = 0
  end
end
if tsae lt 0
  let td = 1
end
let g = vrbl - vref
echo state 0: ok $&ok margin $&m rcyc $&rc tdev $&td gap $&g vsnref $&vsnref vref $&vref lose $&wmax
set m0 = $&m
set rc0 = $&rc
set td0 = $&td
set g0 = $&g
set sn0 = $&vsnref
set vr0 = $&vref
set w0 = $&wmax
destroy all
* ---- state '1'
alterparam vdd=CACE\{vdd\}
alterparam vsel=CACE\{vdd\}
alterparam vbg=CACE[CACE\{vdd\}+0.25]
reset
option temp=CACE\{temperature\}
tran 5p 15.5n 0 20p
let trwl = -1
let tsae = -1
let vrbl = -1
let vref = -1
let vsnref = -1
let vinp = -1
let vinn = -1
let tq = -1
let wmax = -1
let toff = -1
meas tran trwl when v(rwls)=CACE[CACE\{vdd\}/2] fall=1
meas tran tsae when v(sae)=CACE[CACE\{vdd\}/2] rise=1 td=8.5n
meas tran vrbl find v(rbl) at=$&tsae
meas tran vref find v(rblref) at=$&tsae
meas tran vsnref find v(snref) at=$&tsae
meas tran vinp find v(inp) at=$&tsae
meas tran vinn find v(inn) at=$&tsae
meas tran tq when v(qm)=CACE[CACE\{vdd\}/2] rise=1 td=8.5n
meas tran wmax max v(qp) from=8.8n to=15.5n
meas tran toff when v(sae)=CACE[CACE\{vdd\}/2] fall=1
let ok = (toff gt 0) * (toff lt 8.5e-9) * (tq gt 0) * (tsae gt 0) * (tq gt tsae) * (wmax ge 0) * (wmax lt CACE[CACE\{vdd\}/2])
let m = vinn - vinp
if tsae lt 0
  let m = -1
end
let rc = tq - 7.2e-9
let td = tsae - trwl
if ok eq 0
  let rc = 1
  if m gt 0
    let m = 0
  end
end
if tsae lt 0
  let td = 1
end
let g = vref - vrbl
echo state 1: ok $&ok margin $&m rcyc $&rc tdev $&td gap $&g vsnref $&vsnref vref $&vref lose $&wmax
set m1 = $&m
set rc1 = $&rc
set td1 = $&td
set g1 = $&g
set sn1 = $&vsnref
set vr1 = $&vref
set w1 = $&wmax
destroy all
* ---- worst of the two states
let margin = $m0
if $m1 lt margin
  let margin = $m1
end
let rcyc = $rc0
if $rc1 gt rcyc
  let rcyc = $rc1
end
let tdev = $td0
if $td1 gt tdev
  let tdev = $td1
end
let gap0 = $g0
let gap1 = $g1
let gap = gap0
if gap1 lt gap
  let gap = gap1
end
let vsnref = $sn0
if $sn1 lt vsnref
  let vsnref = $sn1
end
let vref = $vr0
if $vr1 lt vref
  let vref = $vr1
end
let lose = $w0
if $w1 gt lose
  let lose = $w1
end
echo $&margin $&rcyc $&tdev $&gap $&gap0 $&gap1 $&vsnref $&vref $&lose > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}

#!/usr/bin/env bash
# Matched pair / current mirror (lib/pair.tcl, lib/mirror.tcl, lib/pattern.tcl):
#  - pattern procs: CC and ID patterns have the promised shape, CC centroids of A and B coincide,
#    validate rejects a ragged pattern;
#  - a CC nfet pair and a CC pfet 1:2 mirror are generated and signed off (DRC 0/0, LVS match);
#  - from the EXTRACTED layout netlist: A and B of the pair have the same device count and total W,
#    the mirror's OUT side has exactly N x the IN side's devices and W;
#  - finger_positions (used by the mismatch bench) agrees with the extracted device positions and gate
#    nets, finger by finger, and gives coincident A/B centroids for the CC pair.
cd "$(dirname "$0")/.."
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
tmp=$(mktemp -d)
trap 'rm -rf "$tmp"' EXIT

# ---- pure-Tcl pattern checks ----
cat >"$tmp/pat.tcl" <<'EOF'
namespace eval ::uct {}
source lib/pattern.tcl
namespace eval ::uct::pattern {
    proc same {a b} { expr {abs([lindex $a 0]-[lindex $b 0]) < 1e-9 && abs([lindex $a 1]-[lindex $b 1]) < 1e-9} }
    foreach {cnt rows} {{A 2 B 2} 2 {A 4 B 4} 2 {A 8 B 8} 4 {A 2 B 4} 2 {A 4 B 32} 2 {A 2 B 16} 2} {
        set p [common_centroid $cnt $rows]
        set c [centroids $p]
        set ok [same [dict get $c A] [dict get $c B]]
        set n [counts $p]
        if {$ok && [dict get $n A] == [dict get $cnt A] && [dict get $n B] == [dict get $cnt B] && [dummy_style $p] eq "all_sides"} {
            puts "PASS: pattern CC {$cnt} rows $rows: A/B centroids coincide at [dict get $c A], dummies all sides"
        } else {
            puts "FAIL: pattern CC {$cnt} rows $rows - $p centroids $c dummies [dummy_style $p]"
        }
    }
    set p [common_centroid {A 4 B 4} 2]
    if {[lindex $p 1] eq {D A B B A D} && [lindex $p 2] eq {D B A A B D}} { puts "PASS: pattern CC 4+4 is ABBA/BAAB" } else { puts "FAIL: pattern CC 4+4 - $p" }
    set p [interdigitated {A 4 B 4}]
    if {$p eq {{D A B A B A B A B D}}} { puts "PASS: pattern ID 4+4 is D ABAB.. D" } else { puts "FAIL: pattern ID 4+4 - $p" }
    set p [interdigitated {A 2 B 6}]
    set c [centroids $p]
    if {[same [dict get $c A] [dict get $c B]] && [dummy_style $p] eq "row_ends"} { puts "PASS: pattern ID 1:3 symmetric ($p)" } else { puts "FAIL: pattern ID 1:3 - $p $c" }
    if {[catch {validate {{D A B D} {D A D}}} e] && [string match *equal* $e]} { puts "PASS: validate rejects ragged rows" } else { puts "FAIL: validate ragged - $e" }
}
EOF
tclsh "$tmp/pat.tcl"

# ---- generate and sign off a CC pair and a CC mirror ----
pair=t30_pair_cc; pp='model nfet_01v8 w 0.5 l 0.15 nf 4 style cc'
mir=t30_mirror_cc; mp='model pfet_01v8 w 0.6 l 0.3 nf 2 n 2 style cc ring 1'
signoff/gen_cell.sh pair $pair "$pp" "$tmp/cells" || echo "FAIL: generate $pair"
signoff/gen_cell.sh mirror $mir "$mp" "$tmp/cells" || echo "FAIL: generate $mir"
for n in $pair $mir; do
  r=$(signoff/check_cell.sh "$tmp/cells/$n" $n "$tmp/work/$n" 2>/dev/null)
  echo "$r" | awk -F'\t' '{ if ($2=="0" && $3=="0" && $4=="match") print "PASS: " $1 " drc 0/0 lvs match"; else print "FAIL: " $1 " - klayout " $2 " magic " $3 " lvs " $4 }'
done

# ---- extracted netlist: device count and total W per drain net ----
# sums over extracted devices (X... D G S B model ... w=), keyed by the non-S diffusion net
wsum() {  # file -> lines "net count totalW"
  awk '/^X/ { d=$2; s=$4; n=(d=="S")?s:d; w=0; for(i=6;i<=NF;i++) if ($i ~ /^w=/) { sub(/^w=/,"",$i); w=$i }
               c[n]++; t[n]+=w } END { for (n in c) printf "%s %d %.4f\n", n, c[n], t[n] }' "$1"
}
lay=$tmp/work/$pair/${pair}_lay.spice
if [ -f "$lay" ]; then
  wsum "$lay" >"$tmp/p.txt"
  read -r _ ca wa < <(grep '^DA ' "$tmp/p.txt"); read -r _ cb wb < <(grep '^DB ' "$tmp/p.txt")
  if [ -n "${ca:-}" ] && [ "$ca" = "$cb" ] && [ "$wa" = "$wb" ] && [ "$ca" -eq 4 ]; then
    echo "PASS: CC pair extracted: A and B each $ca devices, total W $wa um"
  else echo "FAIL: CC pair extracted A/B - $(tr '\n' ';' <"$tmp/p.txt")"; fi
  nd=$(awk '/^X/ && $2=="S" && $3=="S" && $4=="S"' "$lay" | wc -l)
  [ "$nd" -eq 16 ] && echo "PASS: CC pair has 16 extracted dummies (D=G=S=S), all sides" || echo "FAIL: CC pair dummies $nd, want 16"
else echo "FAIL: no extracted netlist for $pair"; fi
lay=$tmp/work/$mir/${mir}_lay.spice
if [ -f "$lay" ]; then
  wsum "$lay" >"$tmp/m.txt"
  read -r _ ci wi < <(grep '^IN ' "$tmp/m.txt"); read -r _ co wo < <(grep '^OUT ' "$tmp/m.txt")
  if [ -n "${ci:-}" ] && [ "$co" -eq $((2*ci)) ] && awk -v a="$wi" -v b="$wo" 'BEGIN{exit !(b-2*a<1e-6 && 2*a-b<1e-6)}'; then
    echo "PASS: CC mirror 1:2 extracted: IN $ci devices W $wi um, OUT $co devices W $wo um"
  else echo "FAIL: CC mirror extracted ratio - $(tr '\n' ';' <"$tmp/m.txt")"; fi
else echo "FAIL: no extracted netlist for $mir"; fi

# ---- finger_positions against the extracted device positions (flat .ext, 5 nm units) ----
ext=$(ls "$tmp/cells/$pair/$pair.ext" "$tmp/work/$pair/$pair.ext" 2>/dev/null | head -1)
cat >"$tmp/fp.tcl" <<EOF
foreach f {rules util xschem mos pattern pair extread} { source lib/\$f.tcl }
set fp [uct::pair::finger_positions {$pp}]
set ext {}
set s 0.005
foreach r [uct::extread::devices {$ext}] {
    lappend ext [list [expr {[dict get \$r x0]*\$s}] [expr {[dict get \$r y0]*\$s}] [dict get \$r gate]]
}
set gnet {A GA B GB D S}
set bad 0; set nA 0; set nB 0; set sx [dict create A 0 B 0]; set sy [dict create A 0 B 0]
foreach f \$fp {
    lassign \$f let x y
    set hit 0
    foreach e \$ext {
        lassign \$e ex ey g
        # an ext device point is the lower-left of its gate: centre = + l/2, + w/2
        if {abs(\$ex + 0.075 - \$x) < 0.003 && abs(\$ey + 0.25 - \$y) < 0.003 && \$g eq [dict get \$gnet \$let]} { set hit 1 }
    }
    if {!\$hit} { incr bad; puts "FAIL: finger \$let at \$x,\$y has no extracted device with gate [dict get \$gnet \$let]" }
    if {\$let ne "D"} { dict set sx \$let [expr {[dict get \$sx \$let] + \$x}]; dict set sy \$let [expr {[dict get \$sy \$let] + \$y}] }
}
if {[llength \$fp] != [llength \$ext]} { puts "FAIL: finger_positions lists [llength \$fp] fingers, layout has [llength \$ext] devices" } \
elseif {!\$bad} { puts "PASS: finger_positions matches all [llength \$fp] extracted devices (position and gate net)" }
set dx [expr {abs([dict get \$sx A] - [dict get \$sx B])/4.0}]; set dy [expr {abs([dict get \$sy A] - [dict get \$sy B])/4.0}]
if {\$dx < 1e-6 && \$dy < 1e-6} { puts "PASS: finger_positions A/B centroids coincide (CC pair)" } else { puts "FAIL: finger_positions centroid offset \$dx,\$dy um" }
EOF
if [ -n "$ext" ]; then tclsh "$tmp/fp.tcl"; else echo "FAIL: no .ext for $pair"; fi

#!/usr/bin/env bash
# Planted faults on the WBL driver (called by signoff/faults.sh; issue #8 item 6).
# Usage: faults_wbl_drv.sh WORKDIR. Prints TSV rows (no header): fault expected_catcher caught detail.
#   wbl_control_clean     the generated block: DRC 0/0, LVS match, and its extracted netlist meets wbl_drv_pm
#                         (tt 27 C, VDD 1.8 V) in signoff/spec_check.tcl
#   wbl_miller_removed    the Miller capacitor (cap_mim_m3_1) dropped from the extracted netlist -> the phase
#                         margin row (spec/derived/wbl_drv.tsv wbl_drv_pm) fails in signoff/spec_check.tcl
#   wbl_input_missized    one finger of the input device M1 (nfet_01v8_lvt) narrowed from 4 to 3 um in the
#                         layout (diffusion cut, gate poly kept) -> LVS (netgen: property error / no match)
set -u
work=$(mkdir -p "$1" && cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$work"; mkdir -p "$work/ref"
load=$root/build/extract/gca_16x16/gca_16x16_rcx.spice
# the column load is the extracted 16x16 array (mk/extract.mk); build it when this runs before `make extract`
[ -s "$load" ] || make -C "$root" -s build/extract/gca_16x16/gca_16x16_rcx.spice >&2
row() { printf '%s\t%s\t%s\t%s\n' "$1" "$2" "$3" "$4"; }
"$here/gen_cell.sh" wbl_drv wbf "" "$work/ref" >&2 || { row wbl_control_clean none no "generation failed"; exit 0; }
r=$("$here/check_cell.sh" "$work/ref/wbf" wbf "$work/ref/w")
ctl=ok
[ "$(cut -f2-4 <<<"$r")" = $'0\t0\tmatch' ] || ctl="signoff: $r"
"$here/extract_rc.sh" "$work/ref/wbf" wbf "$work/ref/x" >&2 || ctl="$ctl; extraction failed"
if [ ! -s "$load" ]; then ctl="$ctl; no column load $load (make extract)"; fi
# phase margin of the clean and the cap-less extracted netlist: one bench each (part B, tt 27 C, 1.8 V)
pm_of() {  # pm_of TAG FAULT -> prints the pm_deg figure
  local d=$work/pm_$1
  mkdir -p "$d"
  sed 's/^\.subckt wbf /.subckt wbl_drv /; s/^\.ends wbf/.ends wbl_drv/' "$work/ref/x/wbf_rcx.spice" > "$d/in.spice"
  tclsh "$root/benches/wbl_drv/prep.tcl" "$d/in.spice" "$d/net.spice" -fault "$2" >/dev/null 2>&1 || return 1
  tclsh "$root/benches/wbl_drv/load_netlist.tcl" "$load" "$d/load.spice" >/dev/null 2>&1 || return 1
  tclsh "$root/benches/wbl_drv/bench.tcl" -netlist "$d/net.spice" -load "$d/load.spice" -corner tt -out "$d/b" \
    -tag rcx -temps 27 -vdds 1.8 -parts B >/dev/null 2>&1 || return 1
  awk -F'\t' '$5=="pm_deg" {print $6}' "$d/b/tt.tsv"
}
spec_pm() {  # spec_pm PM -> spec_check verdict for wbl_drv_pm (pass/FAIL)
  local m=$work/pm_$2.tsv
  printf 'parameter\tcorner\ttemp_C\tmeasured\tunit\tsource\n' > "$m"
  for c in tt ss ff; do printf 'wbl_drv_pm\t%s\t27\t%s\tdeg\tfault bench (tt figure)\n' "$c" "$1" >> "$m"; done
  tclsh "$here/spec_check.tcl" -spec "$root/spec/spec.tsv" -derived "$root/spec/derived/wbl_drv.tsv" \
    -out "$work/spec_$2.tsv" "$m" > "$work/spec_$2.log" 2>&1
  awk -F'\t' '$1=="wbl_drv_pm" && $2=="tt" {print $8}' "$work/spec_$2.tsv"
}
pm0=$(pm_of clean none); v0=$(spec_pm "${pm0:-x}" clean)
[ "$v0" = pass ] || ctl="$ctl; clean PM ${pm0:-none} deg: spec check '${v0:-none}'"
row wbl_control_clean none "$([ "$ctl" = ok ] && echo yes || echo no)" "$ctl; PM $pm0 deg"
pm1=$(pm_of nocc no_cc); v1=$(spec_pm "${pm1:-x}" nocc)
row wbl_miller_removed spec "$([ "$v1" = FAIL ] && echo yes || echo no)" "PM ${pm1:-none} deg without Cc (clean $pm0 deg); wbl_drv_pm spec check: ${v1:-none}"

# layout: narrow one M1 finger (the .meta records its island and gate span)
site=$(tclsh <<EOF
set f [open $work/ref/wbf/wbf.meta]; set m [read \$f]; close \$f
puts "[dict get \$m sites inp_a island] [dict get \$m sites inp_a gate]"
EOF
)
read -r x0 y0 x1 y1 g0 g1 <<<"$site"
d=$work/missized/wbf; mkdir -p "$d"; cp "$work/ref/wbf/wbf".{mag,sch,sym,meta} "$d/"
yc=$((y1 - 1000))
edit="uct::box $x0 $yc $x1 [expr $y1 + 5]; erase ndiff,nfetlvt,ndiffc; uct::paint poly $g0 $yc $g1 $y1"
if UCT_CELLDIR=$d UCT_CELL=wbf UCT_EDIT=$edit magic -dnull -noconsole -rcfile "$magicrc" "$here/fault_edit.tcl" >"$d/edit.log" 2>&1; then
  r=$("$here/check_cell.sh" "$d" wbf "$d/../work")
  l=$(cut -f4 <<<"$r")
  perr=$(grep -ci "property errors\|mismatch" "$d/../work/lvs.txt" 2>/dev/null)
  row wbl_input_missized lvs "$([ "$l" != match ] && echo yes || echo no)" "M1 finger W 4 -> 3 um at ($x0,$yc); lvs=$l, netgen lines with property/mismatch: $perr"
else
  row wbl_input_missized lvs no "edit failed"
fi

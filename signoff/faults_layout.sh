#!/usr/bin/env bash
# Planted layout-intent faults on COPIES of generated cells (called by signoff/faults.sh).
# Usage: faults_layout.sh WORKDIR. Prints TSV rows (no header): fault expected_catcher caught detail.
# Each fault copies a freshly generated reference cell, edits the copy by Magic commands
# (signoff/faults_layout_edit.tcl) and runs the layout check (and for cc_swap also LVS) on it.
# The untouched references must pass the layout check first, or a control row reports caught=no.
set -u
work=$(mkdir -p "$1" && cd "$1" && pwd)
here=$(cd "$(dirname "$0")" && pwd)
: "${PDK_ROOT:=/opt/pdk}"; export PDK_ROOT
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
rm -rf "$work"; mkdir -p "$work/ref"
declare -A REF=(
  [fl_pair_cc_ring]="pair|model nfet_01v8 w 0.5 l 0.15 nf 4 style cc ring 1"
  [fl_pair_id]="pair|model nfet_01v8 w 0.5 l 0.15 nf 2 style id ring 0"
  [fl_array_4x4]="array|rows 4 cols 4"
)
for n in "${!REF[@]}"; do
  IFS='|' read -r fam params <<<"${REF[$n]}"
  "$here/gen_cell.sh" "$fam" "$n" "$params" "$work/ref" >&2 || echo "faults_layout: cannot generate $n" >&2
done
lc() {  # lc OUT CELLDIR... -> the report file
  JOBS=1 "$here/layoutcheck.sh" "$1" "$(dirname "$1")/lcwork" "${@:2}" >/dev/null
}
# control: the references themselves are clean
lc "$work/ref.tsv" "$work"/ref/*/
nbad=$(awk -F'\t' 'NR>1 && $3!="pass"' "$work/ref.tsv" | wc -l); nall=$(awk 'NR>1' "$work/ref.tsv" | wc -l)
if [ "$nall" -gt 0 ] && [ "$nbad" -eq 0 ]; then c=yes; else c=no; fi
# a clean control is "caught" (as expected: nothing to find) when every check passes
printf 'layout_control_clean\tnone\t%s\t%d checks on %d references, %d fail\n' "$c" "$nall" "${#REF[@]}" "$nbad"

plant() {  # plant FAULT REF KIND CATCHER CHECKS_REGEX
  local f=$1 ref=$2 kind=$3 catcher=$4 re=$5 d="$work/$1"
  mkdir -p "$d/$ref"; cp "$work/ref/$ref/$ref".{mag,sch,sym,meta} "$d/$ref/"
  local log="$d/edit.log"
  if ! UCT_FE_DIR="$d/$ref" UCT_FE_CELL=$ref UCT_FE_KIND=$kind UCT_FE_WORK="$d/fe" \
       magic -dnull -noconsole -rcfile "$magicrc" "$here/faults_layout_edit.tcl" >"$log" 2>&1; then
    printf '%s\t%s\tno\tedit failed: %s\n' "$f" "$catcher" "$(grep -m1 faults_layout_edit "$log")"; return
  fi
  local what; what=$(sed -n 's/^FAULT_EDIT: //p' "$log" | head -1)
  lc "$d/lc.tsv" "$d/$ref"
  local fails; fails=$(awk -F'\t' -v re="$re" 'NR>1 && $3=="fail" && $2 ~ re {printf "%s%s", sep, $2; sep=","}' "$d/lc.tsv")
  local caught=no lvs=-
  [ -n "$fails" ] && caught=yes
  if [[ "$catcher" == *lvs* ]]; then
    lvs=$("$here/check_cell.sh" "$d/$ref" "$ref" "$d/work" | cut -f4)
    [ "$lvs" != match ] && caught=yes
  fi
  printf '%s\t%s\t%s\t%s; layoutcheck fails: %s; lvs: %s\n' "$f" "$catcher" "$caught" "$what" "${fails:-none}" "$lvs"
}
plant guardring_removed fl_pair_cc_ring ring_removed layoutcheck '^ring_'
plant guardring_gap     fl_pair_cc_ring ring_gap     layoutcheck '^ring_closed'
plant dummy_removed_array fl_array_4x4  dummy_array  layoutcheck '^array_'
plant dummy_removed_row_end fl_pair_id  dummy_row_end layoutcheck '^dummies_'
plant cc_finger_swap    fl_pair_cc_ring cc_swap      'lvs|layoutcheck' '^centroid'

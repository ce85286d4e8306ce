#!/usr/bin/env bash
# MIM cap and guard ring families: sign-off rows clean, the extracted MIM devices carry the cell's W/L
# (top plate = first terminal = TOP, not floating), the extracted capacitance from the kit model is
# ~2 fF/um^2 of drawn capm. (Their illegal-input tables run in t_15_illegal.sh with every family's.)
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
JOBS=${JOBS:-$(nproc)}
mkdir -p build/test-logs
make -s -j"$JOBS" signoff >build/test-logs/t_20.make.log 2>&1 || echo "FAIL: make signoff exited non-zero"
r=build/reports/signoff.tsv
[ -f $r ] || { echo "FAIL: $r not written"; exit 0; }

# every mimcap / guardring cell of the sign-off set is 0/0/match
for fam in mimcap guardring; do
  cells=$(awk -F'\t' -v f=$fam 'NR>1 && $2==f {print $1}' signoff/cellsets/$fam.tsv)
  n=0; bad=""
  for c in $cells; do
    n=$((n+1))
    awk -F'\t' -v c="$c" '$1==c && $2=="0" && $3=="0" && $4=="match" {ok=1} END {exit !ok}' $r || bad="$bad $c"
  done
  if [ $n -ge 8 ] && [ -z "$bad" ]; then echo "PASS: $fam: $n cells drc 0/0 lvs match"
  else echo "FAIL: $fam sign-off - $n cells, not clean:${bad:- none}"; fi
done

# extracted devices of each MIM cell: count = rows*cols, w/l = params, terminals TOP BOT
while IFS=$'\t' read -r name fam params; do
  [ "$fam" = mimcap ] || continue
  sp=build/work/$name/${name}_lay.spice
  [ -f "$sp" ] || { echo "FAIL: $name - no extracted netlist"; continue; }
  res=$(awk -v p="$params" '
    BEGIN { n=split(p,a," "); rows=1; cols=1; for (i=1;i<n;i+=2) v[a[i]]=a[i+1]; w=v["w"]; l=v["l"]
            if ("rows" in v) rows=v["rows"]; if ("cols" in v) cols=v["cols"] }
    /sky130_fd_pr__cap_mim_m3_1/ { k++; ww=""; ll=""
      for (i=1;i<=NF;i++) { if ($i ~ /^w=/) ww=substr($i,3); if ($i ~ /^l=/) ll=substr($i,3) }
      if ($2!="TOP" || $3!="BOT") bad="terminals " $2 " " $3
      if (ww+0 != w+0 || ll+0 != l+0) bad="w=" ww " l=" ll " (want " w " " l ")" }
    END { if (k != rows*cols) bad=bad " count " k " (want " rows*cols ")"; print bad }' "$sp")
  if [ -z "$res" ]; then echo "PASS: $name extracted rows*cols caps, w/l as drawn, TOP/BOT terminals"
  else echo "FAIL: $name extraction - $res"; fi
done < <(awk -F'\t' 'NR>1' signoff/cellsets/mimcap.tsv)

# capacitance of one array from the kit model (ngspice AC on the extracted netlist)
cell=mim_w10_l10_2x3; area=600
sp=build/work/$cell/${cell}_lay.spice
if [ -f "$sp" ]; then
  d=build/test-logs/t_20_ngspice; rm -rf $d; mkdir -p $d
  tclsh benches/spiceinit.tcl $d
  cat >$d/c.sp <<EOF
* MIM capacitance of $cell
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PWD/$sp
X1 top 0 $cell
V1 top 0 dc 0 ac 1
.control
ac lin 1 1e6 1e6
let cval = abs(imag(i(V1)))/(2*3.14159265358979*1e6)
echo CVAL \$&cval
.endc
.end
EOF
  c=$(cd $d && ngspice -b c.sp 2>&1 | awk '/^CVAL/ {print $2}')
  if [ -n "$c" ] && awk -v c="$c" -v a=$area 'BEGIN { d=c/a*1e15; exit !(d>1.8 && d<2.2) }'; then
    echo "PASS: $cell C=$c F = $(awk -v c="$c" -v a=$area 'BEGIN{printf "%.3f", c/a*1e15}') fF/um^2 (model ~2)"
  else
    echo "FAIL: $cell capacitance - got '$c' F for $area um^2 (want 1.8..2.2 fF/um^2)"
  fi
else
  echo "FAIL: $cell - no extracted netlist"
fi
# illegal inputs (tests/cases/illegal/mimcap.tsv, guardring.tsv) are checked by t_15_illegal.sh

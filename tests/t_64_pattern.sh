#!/usr/bin/env bash
# Transistor-level write/read pattern test, CI short form (issue #7 item 5; docs/pattern_test.md):
# `make pattern-short` (gca_4x4 extracted; tt/ss/ff 27 C and ff 85 C; all-0, all-1, checkerboard, inverse).
# Asserts per run: every bit read equals the bit written, the worst half-select storage-node loss per access
# is under the budget (0.3 V x Tclk / Tret_spec), the read margin is >= 50 mV (spec sa_resolve).
# Planted fault (physical, in the flattened netlist copy): storage node of cell (0,1) shorted to WBL1 (the
# layout fault of issue #7 item 6); the pattern test must then read a wrong bit.
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
out=build/measured/pattern_short.tsv
rm -f $out $out.failed
make -s -j${JOBS:-2} pattern-short > build/test-logs/t64_make.log 2>&1
tsv=$out; [ -s $tsv ] || tsv=$out.failed
if [ ! -s $tsv ]; then
  echo "FAIL: pattern-short produced no table - see build/test-logs/t64_make.log"; tail -5 build/test-logs/t64_make.log
else
  awk -F'\t' 'NR==1 {for (i=1;i<=NF;i++) h[$i]=i; next}
    { id=$(h["corner"]) " " $(h["temp_C"]) "C " $(h["vdd_V"]) "V wwl " $(h["wwl_V"]) " " $(h["netlist"]) " " $(h["cell"])
      ok=$(h["bits_ok"]); tot=$(h["bits_total"])
      if (tot > 0 && ok == tot) print "PASS: " id " bits " ok "/" tot
      else print "FAIL: " id " bits " ok "/" tot
      w=$(h["hs_worst_uV"]); b=$(h["budget_uV"])
      if (w != "-" && w+0 < b+0) print "PASS: " id " half-select loss " w " uV/access (write " $(h["hs_wr_uV"]) ", read " $(h["hs_rd_uV"]) ") < budget " b " uV"
      else print "FAIL: " id " half-select loss " w " uV/access - budget " b " uV"
      m=$(h["read_margin_mV"])
      if (m != "-" && m+0 >= 50) print "PASS: " id " read margin " m " mV >= 50 mV (min 1 drop " $(h["min_drop1_mV"]) ", max 0 drop " $(h["max_drop0_mV"]) " mV at " $(h["tsense_ns"]) " ns)"
      else print "FAIL: " id " read margin " m " mV - want >= 50 mV"
      n++ }
    END { if (n < 4) print "FAIL: pattern-short has " n " runs, want 4 (tt/ss/ff 27 C, ff 85 C)" }' $tsv
fi

# planted fault: SN(0,1) shorted to WBL1 in a copy of the extracted gca_4x4, tt 27 C; must read a wrong bit
net=build/extract/gca_4x4/gca_4x4_rcx.spice
w=build/pattern/t64_fault; rm -rf $w
if tclsh benches/pattern/pattern.tcl -net $net -cell gca_4x4 -corner tt -out $w -runs "{27 1.8 -0.3}" -m 2 -rmerge 1 \
     -fault snshort -pdk $PDK_ROOT > build/test-logs/t64_fault_gen.log 2>&1 \
   && (cd $w && ngspice -b pattern_deck.spice > ngspice.out 2> ngspice.err); then
  row=$(tclsh benches/pattern/pattern_eval.tcl -dir $w -corner tt -netlist rcx -cell gca_4x4 -detail $w/detail.txt)
  bad=$(grep -c 'wrote' $w/detail.txt)
  ok=$(echo "$row" | cut -f8); tot=$(echo "$row" | cut -f9)
  if [ "$tot" -gt 0 ] && [ "$ok" -lt "$tot" ] && echo "$row" | grep -q 'no$'; then
    echo "PASS: planted fault SN(0,1)-WBL1 short caught: bits $ok/$tot, $bad wrong ($(grep -m1 wrote $w/detail.txt))"
  else
    echo "FAIL: planted fault SN(0,1)-WBL1 short not caught: bits $ok/$tot"
  fi
else
  echo "FAIL: planted-fault run did not complete (see $w)"
fi

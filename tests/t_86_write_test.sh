#!/usr/bin/env bash
# Write test through the real write path, CI short form (issue #8 item 3; docs/write_test.md):
# `make write-test-short`: the extracted gca_4x4 written by one extracted level shifter per row and one extracted
# WBL driver per column, read back through the pattern test's read phase; tt 27 C 1.8 V, ss 27 C 1.62 V,
# ff 85 C 1.98 V. Beside each, the same array written with ideal sources at the retention bench's write
# (WWL -0.24 V for 9.6 ns, WBL = VDD for '1'): the levels the retention benches assume ("ref").
# Asserts per real run: every bit read back as written; every written '0' <= VDD - 0.75 V (Vref - 0.2 V, the
# retention_voltage rule) and no higher than the highest '0' of the ref write (the underdrive the retention
# analysis assumed); every written '1' >= VDD - 0.35 V (Vref + 0.2 V); WBL at a '1' within 30 mV of VIN =
# VDD - 0.45 V; the WWL level inside -360..-240 mV (spec wwl_underdrive) over the pulse; read margin >= 50 mV.
# Planted fault: the level shifter's coupling capacitor halved (netlist copy, MIM l x 0.5), tt 27 C 1.8 V:
# the written '0' must fail its checks.
cd "$(dirname "$0")/.."
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
mkdir -p build/test-logs
out=build/measured/write_test_short.tsv
rm -f $out
make -s -j${JOBS:-2} write-test-short > build/test-logs/t86_make.log 2>&1
if [ ! -s $out ]; then
  echo "FAIL: write-test-short produced no table - see build/test-logs/t86_make.log"; tail -5 build/test-logs/t86_make.log
else
  # judge.awk: one block of checks per real row, the ref row of the same corner/temp/VDD beside it
  judge='
    NR==1 {for (i=1;i<=NF;i++) h[$i]=i; next}
    { k=$(h["corner"]) " " $(h["temp_C"]) "C " $(h["vdd_V"]) "V"
      if ($(h["path"])=="ref") { ref0[k]=$(h["v0_max_V"]); ref1[k]=$(h["v1_min_V"]); nref++ } else { real[++n]=$0; key[n]=k } }
    function num(x) { return x ~ /^-?[0-9.]+$/ }
    END {
      for (j=1;j<=n;j++) {
        split(real[j], f, "\t"); k=key[j]; id=P k
        ok=f[h["bits_ok"]]; tot=f[h["bits_total"]]
        if (tot>0 && ok==tot) print "PASS: " id " bits " ok "/" tot " read back as written"
        else print "FAIL: " id " bits " ok "/" tot " - a bit written through the real path read wrong"
        v0=f[h["v0_max_V"]]; c0=f[h["crit0_V"]]; v1=f[h["v1_min_V"]]; c1=f[h["crit1_V"]]
        if (num(v0) && v0+0 <= c0+0) print "PASS: " id " highest written 0 " v0 " V <= Vref-0.2 = " c0 " V (" f[h["worst0_cell"]] ")"
        else print "FAIL: " id " highest written 0 " v0 " V - above Vref-0.2 = " c0 " V (" f[h["worst0_cell"]] ")"
        if (!(k in ref0)) print "FAIL: " id " no ref run for the written-0 comparison"
        else if (num(v0) && v0+0 <= ref0[k]+0) printf "PASS: %s written 0 %s V <= %s V of the retention-assumed write (WWL -0.24 V, 9.6 ns): %+.1f mV; WWL below -0.2 V for %s ns\n", id, v0, ref0[k], (v0-ref0[k])*1000, f[h["t_ud_min_ns"]]
        else printf "FAIL: %s written 0 %s V - above the retention-assumed write %s V by %+.1f mV (WWL below -0.2 V for %s ns)\n", id, v0, ref0[k], (v0-ref0[k])*1000, f[h["t_ud_min_ns"]]
        if (num(v1) && v1+0 >= c1+0) printf "PASS: %s lowest written 1 %s V >= Vref+0.2 = %s V (retention-assumed write: %s V)\n", id, v1, c1, ref1[k]
        else print "FAIL: " id " lowest written 1 " v1 " V - below Vref+0.2 = " c1 " V"
        b0=f[h["wbl1_min_V"]]; b1=f[h["wbl1_max_V"]]; vin=f[h["vdd_V"]]-0.45
        if (num(b0) && b0-vin >= -0.03 && b1-vin <= 0.03) printf "PASS: %s WBL at a written 1 %s..%s V, VIN %.2f V +/- 30 mV\n", id, b0, b1, vin
        else printf "FAIL: %s WBL at a written 1 %s..%s V - want VIN %.2f V +/- 30 mV\n", id, b0, b1, vin
        we=f[h["wwl_end_max_V"]]; wm=f[h["wwl_min_V"]]
        if (num(we) && num(wm) && we+0 <= -0.24 && wm+0 >= -0.36) print "PASS: " id " WWL " wm " .. " we " V at the pin inside -0.36..-0.24 V"
        else print "FAIL: " id " WWL " wm " .. " we " V - outside -0.36..-0.24 V"
        m=f[h["read_margin_mV"]]
        if (num(m) && m+0 >= 50) print "PASS: " id " read margin " m " mV >= 50 mV"
        else print "FAIL: " id " read margin " m " mV - want >= 50 mV"
      }
      if (n != WANT) print "FAIL: " P "has " n " real runs, want " WANT
      if (nref != WANT) print "FAIL: " P "has " nref " ref runs, want " WANT
    }'
  awk -F'\t' -v P="write path " -v WANT=3 "$judge" $out
fi

# planted fault (run in the same batch by write_test.sh short): the level shifter's coupling capacitor halved,
# tt 27 C 1.8 V; the written '0' must fail its checks
fr=build/write_test/short/fault_rows.tsv
net=build/extract
if [ -s $fr ] && [ "$(awk 'END {print NR}' $fr)" -ge 3 ]; then
  res=$(awk -F'\t' -v P="fault cc_halved " -v WANT=1 "$judge" $fr)
  echo "$res" > build/test-logs/t86_fault_checks.txt
  caught=$(grep -E '^FAIL: fault cc_halved .*(written 0|bits)' <<<"$res" | head -3)
  if [ -n "$caught" ]; then
    echo "PASS: planted fault (level-shifter coupling capacitor halved: $(grep -o 'l=[0-9.]* w=[0-9.]*' build/write_test/short/fault.txt | head -1)) caught by the write checks:"
    sed 's/^FAIL: /    /' <<<"$caught"
  else
    echo "FAIL: planted fault (coupling capacitor halved) not caught by the write test - see build/test-logs/t86_fault_checks.txt"
  fi
else
  echo "FAIL: planted-fault run missing or incomplete ($fr)"
fi
# bad input: an unknown corner is refused by name and leaves nothing behind
w2=build/write_test/t86_bad
rm -rf $w2
msg=$(CORNERS=xx benches/pattern/write_test.sh short $w2 $net/gca_4x4/gca_4x4_rcx.spice gca_4x4 $net/wwl_ls/wwl_ls_rcx.spice $net/wbl_drv/wbl_drv_rcx.spice 2>&1)
rc=$?
if [ $rc -ne 0 ] && grep -q "'xx'" <<<"$msg" && [ ! -e $w2 ]; then echo "PASS: unknown corner refused ($msg), nothing written"
else echo "FAIL: unknown corner xx - rc $rc, '$msg', $( [ -e $w2 ] && echo "$w2 left behind")"; fi

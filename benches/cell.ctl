* ngspice control for bench_cell: write '1' (A) and '1' then '0' (B), hold to 400 us at 27 and 85 C.
* Time origin of the retention figures: t0 = 30.8 ns, the end of the second WWL release edge.
* Retention (voltage criterion): A droops 0.3 V below min(V1w, VDD); B rises 0.3 V above V0w.
.control
set noaskquit
option abstol=1e-16 chgtol=1e-19
foreach tc 27 85
  option temp=$tc
  tran 20p 400u 0 2u
  meas tran v1w find v(sna) at=30.8n
  meas tran v0w find v(snb) at=30.8n
  meas tran v0end find v(snb) at=400u
  meas tran v1end find v(sna) at=400u
  let lim1 = min(v1w, 1.8) - 0.3
  let lim0 = v0w + 0.3
  meas tran t1 when v(sna)=$&lim1 fall=1
  meas tran t0 when v(snb)=$&lim0 rise=1
  echo "CELL $tc v1w $&v1w"
  echo "CELL $tc v0w $&v0w"
  echo "CELL $tc v1end $&v1end"
  echo "CELL $tc v0end $&v0end"
  echo "CELL $tc t1 $&t1"
  echo "CELL $tc t0 $&t0"
  destroy all
end
quit
.endc

* ngspice control for bench_rdev (read device nfet_01v8_lvt W=0.42 L=0.15) - one corner per run.
* Hold bias: RWL = RBL = VDD (source high, device off for SN <= VDD). Read bias: RWL = 0, RBL = VDD.
.control
set noaskquit
foreach tc 27 85
  option temp=$tc
  foreach vd 1.62 1.8 1.98
    * gate capacitance (total, all other terminals AC-grounded) in hold and in read, SN 0 .. VDD
    * rw = RWL level: VDD (hold) or 0 (read)
    foreach rw $vd 0
      alter vrbl dc = $vd
      alter vrwl dc = $rw
      foreach vx 0 0.5 1.0 $vd
        alter vsn dc = $vx
        ac lin 1 1e6 1e6
        let c = -imag(i(vsn))/(2*pi*1e6)
        echo "CG $tc $vd $rw $vx $&c"
        destroy all
      end
      * read current (into RBL) and gate current (leaving SN) vs SN, 0 .. 2.3 V
      dc vsn 0 2.3 0.1
      let ird = -i(vrbl)
      let ig = -i(vsn)
      echo "IRD $tc $vd $rw $&ird"
      echo "IG $tc $vd $rw $&ig"
      destroy all
    end
  end
end
quit
.endc

* ngspice control for bench_wdev (write device pfet_01v8_hvt W=0.42, 13 lengths) - one corner per run.
* Prints tagged lines parsed by analysis/mk_table.tcl. Current sign: i(vmK) = current leaving the storage
* node into the device (positive discharges SN). Bias: nw = VDD, WBL idle = 0 V, WWL hold = VDD,
* WWL write = -0.30 V (nominal) and -0.24 V (the +60 mV tolerance end).
.control
set noaskquit
let Ls = vector(13)
let Ls[0]=0.15
let Ls[1]=0.18
let Ls[2]=0.19
let Ls[3]=0.2
let Ls[4]=0.25
let Ls[5]=0.35
let Ls[6]=0.45
let Ls[7]=0.5
let Ls[8]=0.75
let Ls[9]=1
let Ls[10]=1.5
let Ls[11]=2
let Ls[12]=4
let nL = length(Ls)
foreach tc 27 85
  option temp=$tc
  foreach vd 1.62 1.8 1.98
    option abstol=1e-18 chgtol=1e-20
    alter vnw dc = $vd
    alter vwbl dc = 0
    * --- hold I-V (WWL = VDD) and write I-V (WWL = -0.30, -0.24): SN swept 0 .. 2.3 V
    * curve label = WWL level: VDD (hold), -0.3, -0.24 (write)
    foreach wv $vd -0.3 -0.24
      alter vwwl dc = $wv
      dc vsnx 0 2.3 0.1
      let k = 0
      while k < nL
        let kk = k + 1
        let l = Ls[k]
        let iv = i(vm$&kk)
        echo "IV $tc $vd $&l $wv $&iv"
        let k = k + 1
      end
      destroy all
    end
    * --- hold with WBL at VDD (other rows on the WBL being written '1': worst case for a stored '0')
    alter vwwl dc = $vd
    alter vwbl dc = $vd
    dc vsnx 0 2.3 0.1
    let k = 0
    while k < nL
      let kk = k + 1
      let l = Ls[k]
      let iv = i(vm$&kk)
      echo "IV $tc $vd $&l wblhi $&iv"
      let k = k + 1
    end
    destroy all
    alter vwbl dc = 0
    * --- SN-terminal capacitance of the write device in hold (junction + overlap), SN = 0.5 V and VDD
    alter vwwl dc = $vd
    foreach vx 0.5 $vd
      alter vsnx dc = $vx
      ac lin 1 1e6 1e6
      let k = 0
      while k < nL
        let kk = k + 1
        let l = Ls[k]
        let c = imag(i(vm$&kk))/(2*pi*1e6)
        echo "CSN $tc $vd $&l $vx $&c"
        let k = k + 1
      end
      destroy all
    end
    * --- WWL release feedthrough: charge pushed into SN when WWL goes -0.3 V -> VDD (200 ps edge),
    *     WBL = SN = vx so no channel current flows; quasi-static charge partition of the model.
    option abstol=1e-15 chgtol=1e-18
    alter @vwwl[pulse] = [ -0.3 $vd 1n 200p 200p 10n 20n ]
    alter vwwl dc = -0.3
    foreach vx 0.3 0.5 0.7 $vd
      alter vsnx dc = $vx
      alter vwbl dc = $vx
      tran 10p 2n
      let k = 0
      while k < nL
        let kk = k + 1
        let l = Ls[k]
        let q = -(integ(i(vm$&kk)))
        let qf = q[length(q)-1]
        echo "QFT $tc $vd $&l $vx $&qf"
        let k = k + 1
      end
      destroy all
    end
    alter vwbl dc = 0
  end
end
quit
.endc

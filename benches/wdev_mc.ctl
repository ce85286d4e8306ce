* ngspice control for bench_wdev with the tt_mm models: 40 mismatch draws (seeds 1..40), VDD 1.8 V,
* 27 and 85 C. Per draw and length: hold current at SN = 0.6 V (GIDL/junction, '0' side) and at
* SN = VDD (subthreshold, '1' side), and write current at SN = 0.6 V with WWL = -0.3 V.
.control
set noaskquit
option abstol=1e-18 chgtol=1e-20
alter vnw dc = 1.8
alter vwbl dc = 0
foreach tc 27 85
  let k = 0
  while k < 40
    let sd = k + 1
    setseed $&sd
    mc_source
    * mc_source re-reads the circuit: temperature and biases are set again after it
    option temp=$tc
    alter vnw dc = 1.8
    alter vwbl dc = 0
    foreach wv 1.8 -0.3
      alter vwwl dc = $wv
      foreach vx 0.6 1.8
        alter vsnx dc = $vx
        op
        let iv = vector(13)
        let j = 0
        while j < 13
          let jj = j + 1
          let iv[j] = i(vm$&jj)
          let j = j + 1
        end
        echo "MC $tc $&sd $wv $vx $&iv"
        destroy all
      end
    end
    let k = k + 1
  end
end
quit
.endc

* ngspice control for sa_bench (sense-amplifier offset Monte Carlo and resolve check, docs/sa.md), one process
* per corner; filled in by analysis/sa_mc.tcl: the temperature and VDD lists, NSAMP SEED0 NBIS RANGE TEVAL CMHI CMLO VRES
* KP0 KP1 DORES (main deck 0 1 1: with layout shifts, then the resolve check; kit-only deck 1 2 0), the per-finger layout shift vectors (shN = one value per sample, volts) and the alters
* that set every finger's gate source to its value of sample k or to zero.
* For every temperature, VDD and sample k: setseed SEED0+k, mc_source (a new kit mismatch draw for every
* device instance), layout shifts of sample k, then the input-referred offset by bisection on Vd = V(INP) -
* V(INN) at Vcm = VDD - CMHI: NBIS steps over [-RANGE, RANGE]; each step one transient (CLK rises at 0.1 ns,
* read at TSTOPB); the decision is the sign of V(OUTP) - V(OUTM) at the end (OUTP high = INP won).
* Vos = centre of the final interval; a final interval at the range edge is censored (flag 1).
* Lines: S temp vdd k vos cens            (kit-only deck: K temp vdd k vos_kit cens, no layout shifts)
* Then the resolve check on the two extreme samples (largest and smallest Vos), each at Vcm = VDD - CMHI and
* VDD - CMLO, with Vd = +VRES for the largest and -VRES for the smallest Vos (the hardest case for each
* polarity): one full cycle (evaluate TEVAL, reset 1 ns); the correct output (QP for +, QM for -) must cross
* VDD/2 while CLK is high and the other must stay below VDD/2 throughout.
* Lines: R temp vdd k cm_offset vd ok t_resolve energy   (t from CLK at VDD/2; energy = VDD x charge per cycle)
.control
set noaskquit
let n = NSAMP
let nb = NBIS
@VECTORS@
let vos = vector(n)
foreach t @TEMPS@
  foreach vd @VDDS@
    let vdv = $vd
    let kp = KP0
    while kp < KP1
      let k = 0
      while k < n
        let sd0 = k + SEED0
        setseed $&sd0
        mc_source
        option temp = $t
        alter VDD dc = $vd
        alter @VCLK[pulse] = [ 0 $vd 0.1n 50p 50p TEVAL 20n ]
        if kp eq 0
@SAMPLE@
        else
@ZERO@
        end
        let vcm = vdv - CMHI
        let lo = -RANGE
        let hi = RANGE
        let it = 0
        while it < nb
          let mid = (lo + hi) / 2
          let vpv = vcm + mid / 2
          let vnv = vcm - mid / 2
          alter VP dc = $&vpv
          alter VN dc = $&vnv
          tran 10p TSTOPB 0 100p
          let dq = v(outp)[length(v(outp)) - 1] - v(outm)[length(v(outm)) - 1]
          if dq > 0
            let hi = mid
          else
            let lo = mid
          end
          destroy all
          let it = it + 1
        end
        let cen = 0
        if hi le -RANGE + 1e-9 + (2 * RANGE / 2 ^ nb)
          let cen = 1
        end
        if lo ge RANGE - 1e-9 - (2 * RANGE / 2 ^ nb)
          let cen = 1
        end
        let v = (lo + hi) / 2
        if kp eq 0
          let vos[k] = v
          echo S $t $vd $&k $&v $&cen
        else
          echo K $t $vd $&k $&v $&cen
        end
        let k = k + 1
      end
      let kp = kp + 1
    end
    * resolve check on the extreme samples (not in the kit-only deck)
    if DORES eq 0
      let n = 0
    end
    let kmax = 0
    let kmin = 0
    let k = 0
    while k < n
      if vos[k] > vos[kmax]
        let kmax = k
      end
      if vos[k] < vos[kmin]
        let kmin = k
      end
      let k = k + 1
    end
    foreach pol 1 -1
      if n eq 0
        break
      end
      if $pol > 0
        let k = kmax
      else
        let k = kmin
      end
      let sd0 = k + SEED0
      setseed $&sd0
      mc_source
      option temp = $t
      alter VDD dc = $vd
      alter @VCLK[pulse] = [ 0 $vd 0.1n 50p 50p TEVAL 20n ]
@SAMPLE@
      foreach cmo CMHI CMLO
        let vcm = vdv - $cmo
        let vpv = vcm + $pol * VRES / 2
        let vnv = vcm - $pol * VRES / 2
        alter VP dc = $&vpv
        alter VN dc = $&vnv
        tran 5p TSTOPR 0 50p
        let half = vdv / 2
        let tclk = 0.125e-9
        let tfall = 0.125e-9 + TEVAL
        let hiwin = (time lt tfall)
        if $pol > 0
          let tq = minimum(time + (1 - (v(qp) gt half) * hiwin) * 1)
          let wrong = maximum(v(qm))
        else
          let tq = minimum(time + (1 - (v(qm) gt half) * hiwin) * 1)
          let wrong = maximum(v(qp))
        end
        let ok = (tq lt tfall) * (wrong lt half)
        let tres = tq - tclk
        let q = integ(-i(VDD))
        let en = vdv * q[length(q) - 1]
        let vdd2 = $pol * VRES
        echo R $t $vd $&k $cmo $&vdd2 $&ok $&tres $&en
        destroy all
      end
    end
    let n = NSAMP
  end
end
quit
.endc

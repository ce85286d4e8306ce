# Hand-computed cases for analysis/size_write.tcl (sourced by tests/t_51_size_write.sh).
# 1) constant leakage: C = 1 fF, I = 1 pA, droop 0.3 V  ->  t = C*dV/I = 300 us (exact);
#    availability = 1 - 10 ns/300 us * 128 = 0.9957333
# 2) write through an exponential I-V: I(V) = A*exp(V/n), A = 1 uA*exp(-10), n = 0.1 V, C = 1 fF, from
#    V0 = 1.8 V for 10 ns: dV/dt = -A exp(V/n)/C  ->  V(t) = -n ln(exp(-V0/n) + A t/(C n))
source [file join [file dirname [info script]] ../../analysis/size_write.tcl]
proc cI {v} { return 1e-12 }
proc cC {v} { return 1e-15 }
set r [sw::integrate cI cC 1.0 1e-3 {sw::below 0.7}]
set t [lindex $r 0]
set ok1 [expr {abs($t - 300e-6)/300e-6 < 1e-3}]
set av [expr {1.0 - $sw::P(tclk)/$t*$sw::P(nr)}]
set ok2 [expr {abs($av - 0.9957333) < 1e-5}]
set A [expr {1e-6*exp(-10)}]; set n 0.1
proc eI {v} { expr {1e-6*exp(-10)*exp($v/0.1)} }
set v [lindex [sw::integrate eI cC 1.8 10e-9 sw::never 0.0005] 1]
set vh [expr {-$n*log(exp(-1.8/$n) + $A*10e-9/(1e-15*$n))}]
set ok3 [expr {abs($v - $vh) < 0.002}]
puts [expr {$ok1 ? "PASS: hand case constant leak 1 pA on 1 fF, 0.3 V droop -> [format %.1f [expr {$t*1e6}]] us (hand 300 us)" : "FAIL: hand case constant leak - got $t s, hand 300 us"}]
puts [expr {$ok2 ? "PASS: hand case availability [format %.7f $av] (hand 0.9957333)" : "FAIL: hand case availability - got $av, hand 0.9957333"}]
puts [expr {$ok3 ? "PASS: hand case exponential write, V(10 ns) [format %.4f $v] V (hand [format %.4f $vh] V)" : "FAIL: hand case exponential write - got $v, hand $vh"}]

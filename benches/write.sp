* write.sp  Writes of both edges, and a read straight after each write
* ---------------------------------------------------------------------------
* W is asserted for exactly 1.0 ns at 50%, with 100 ps edges. A 1 is written
* over a 0 at 10 ns and a 0 over a 1 at 20 ns, and each bit is checked 5 ns
* after W falls, once TH has closed. A bit has settled when Q lies within
* 10% of vdd of its rail and X within 10% of vdd of Q, so a bit that hangs
* part-way after TH closes does not count as held. Then a 1 and a 0 are
* written again at 30 ns and 50 ns, and R is asserted {gap} after W falls,
* with Data_Out at the old value, to check that the read does not restore
* the old bit.
* ---------------------------------------------------------------------------

.param gap = 0.5n

vvdd  vdd  0 {vdd}
vw    w    0 pwl(0 0
+  0.95n 0  1.05n {vdd}  1.95n {vdd}  2.05n 0
+  9.95n 0 10.05n {vdd} 10.95n {vdd} 11.05n 0
+ 19.95n 0 20.05n {vdd} 20.95n {vdd} 21.05n 0
+ 29.95n 0 30.05n {vdd} 30.95n {vdd} 31.05n 0
+ 49.95n 0 50.05n {vdd} 50.95n {vdd} 51.05n 0)
vwb   wb   0 pwl(0 {vdd}
+  0.95n {vdd}  1.05n 0  1.95n 0  2.05n {vdd}
+  9.95n {vdd} 10.05n 0 10.95n 0 11.05n {vdd}
+ 19.95n {vdd} 20.05n 0 20.95n 0 21.05n {vdd}
+ 29.95n {vdd} 30.05n 0 30.95n 0 31.05n {vdd}
+ 49.95n {vdd} 50.05n 0 50.95n 0 51.05n {vdd})
vdin  din  0 pwl(0 0 5n 0 5.1n {vdd} 15n {vdd} 15.1n 0 25n 0 25.1n {vdd} 45n {vdd} 45.1n 0)
vr    r    0 pwl(0 0 {31n + gap - 50p} 0 {31n + gap + 50p} {vdd} {41n + gap - 50p} {vdd} {41n + gap + 50p} 0
+ {51n + gap - 50p} 0 {51n + gap + 50p} {vdd} {61n + gap - 50p} {vdd} {61n + gap + 50p} 0)
vrb   rb   0 pwl(0 {vdd} {31n + gap - 50p} {vdd} {31n + gap + 50p} 0 {41n + gap - 50p} 0 {41n + gap + 50p} {vdd}
+ {51n + gap - 50p} {vdd} {51n + gap + 50p} 0 {61n + gap - 50p} 0 {61n + gap + 50p} {vdd})
xdut  din dout w wb r rb vdd 0 sram10t

* Data_Out line, held at the old value until R rises
cload  dout   0      {dout_load}
vreset reset  0      pwl(0 0 45n 0 45.1n {vdd})
vctl   ctl    0      pwl(0 1 {31n + gap - 0.5n} 1 {31n + gap - 0.4n} 0 {41n + gap + 0.5n} 0 {41n + gap + 0.6n} 1
+ {51n + gap - 0.5n} 1 {51n + gap - 0.4n} 0 {61n + gap + 0.5n} 0 {61n + gap + 0.6n} 1)
sreset dout   reset  ctl 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
tran 5p 70n 0 5p
let supply = v(vdd)[0]
let rise = 0.9 * supply
let fall = 0.1 * supply
let half = 0.5 * supply
let band = 0.1 * supply
meas tran t_write1 trig v(w) val=half td=9n rise=1 targ v(xdut.q) val=rise td=9n rise=1
meas tran t_write0 trig v(w) val=half td=19n rise=1 targ v(xdut.q) val=fall td=19n fall=1
meas tran held1 find v(xdut.q) at=16n
meas tran held0 find v(xdut.q) at=26n
meas tran x_held1 find v(xdut.x) at=16n
meas tran x_held0 find v(xdut.x) at=26n
meas tran read1 find v(xdut.q) at=48n
meas tran read0 find v(xdut.q) at=68n

let t90_write1_ns = t_write1 * 1e9
let t90_write0_ns = t_write0 * 1e9
print t90_write1_ns t90_write0_ns

* Settled bits at the check
let settled1 = (held1 gt supply - band) * (abs(x_held1 - held1) lt band)
let settled0 = (held0 lt band) * (abs(x_held0 - held0) lt band)
let unsettled_bits = 2 - settled1 - settled0
print unsettled_bits

* The worse edge counts only if both bits settled after TH closed
if unsettled_bits = 0
  let t90_ns = max(t90_write1_ns, t90_write0_ns)
  print t90_ns
end

let read_after_write_flips = (read1 lt half) + (read0 gt half)
print read_after_write_flips
.endc
.end

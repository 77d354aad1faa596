* read_disturb.sp  Sixteen reads of each stored value into 50 fF
* ---------------------------------------------------------------------------
* A 1 is written and read 16 times with Data_Out reset to 0 V before each
* read, then a 0 is written and read 16 times with Data_Out reset to vdd.
* Each read lasts 10 ns in a 20 ns cycle, and Q is sampled 1.5 ns after
* each read ends. A DC sweep of Q afterwards gives the trip point of
* inverter 1, and margin_mv is the closest approach of Q to it.
* ---------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vw    w    0 pwl(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0 317.95n 0 318.05n {vdd} 318.95n {vdd} 319.05n 0)
vwb   wb   0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd} 317.95n {vdd} 318.05n 0 318.95n 0 319.05n {vdd})
vdin  din  0 pwl(0 {vdd} 317n {vdd} 317.1n 0)
vr    r    0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vrb   rb   0 pulse({vdd} 0 5n 100p 100p 9.9n 20n)
xdut  din dout w wb r rb vdd 0 sram10t

* Data_Out line, reset to the rail opposite the stored value between reads
cload  dout   0      50f
vreset reset  0      pwl(0 0 317n 0 317.1n {vdd})
vctl   ctl    0      pulse(1 0 4.5n 100p 100p 10.9n 20n)
sreset dout   reset  ctl 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Forcing leg for the trip point, opened to 1 Tohm during the reads
vforceq forceq 0 0
rforceq forceq xdut.q 1e12

.control
tran 10p 650n
let half = v(vdd)[0] / 2
set half = $&half
let supply = v(vdd)[0]
let step = supply / 1200
set supply = $&supply
set step = $&step
meas tran q1_min_v min v(xdut.q) from=5n to=316n
meas tran q0_max_v max v(xdut.q) from=325n to=650n
let q1_min_mv = q1_min_v * 1000
let q0_max_mv = q0_max_v * 1000
set q1_min_mv = $&q1_min_mv
set q0_max_mv = $&q0_max_mv

* Q at the sample times, on a uniform grid
linearize v(xdut.q)
let flips = 0
let k = 0
while k lt 32
  let index = floor((16.5e-9 + 20e-9 * k) / 10e-12)
  let sample = v(xdut.q)[index]
  if k lt 16
    if sample lt $half
      let flips = flips + 1
    end
  else
    if sample gt $half
      let flips = flips + 1
    end
  end
  let k = k + 1
end
set flips = $&flips

* Trip point of inverter 1, with the read and write gates off
alter rforceq = 1e-3
alter vr dc = 0
alter vrb dc = $supply
alter vw dc = 0
alter vwb dc = $supply
dc vforceq 0 $supply $step
let gap = v(xdut.qb) - v(xdut.q)
meas dc trip_v when gap=0 fall=1
let trip_mv = trip_v * 1000
let margin_mv = min($q1_min_mv - trip_mv, trip_mv - $q0_max_mv)
echo flips = $flips
echo q1_min_mv = $q1_min_mv
echo q0_max_mv = $q0_max_mv
print trip_mv margin_mv
.endc
.end

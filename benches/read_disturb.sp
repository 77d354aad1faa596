* read_disturb.sp  Sixteen reads of each stored value into Data_Out
* ---------------------------------------------------------------------------
* Each read lasts 1.6 ns per fF of dout_load, so 80 ns into 50 fF. Of the
* seven corners, the slowest read is a 1 at sf_cold. Into 50 fF, Data_Out
* reached 90% of its swing in 38.6 ns through the studied read gate (MPR
* pfet_01v8 0.85/0.35 um) and in 43.4 ns through the gate of the 22.31 um2
* cell, and into 250 fF the studied gate took 185.6 ns. The window is at
* least 1.8 times each of these, to cover mismatch, the wiring of the
* extracted cell and sizes near the studied gate. On one thread, a run at
* sf_cold takes 7 s to 10 s into 50 fF and 17 s into 250 fF, of which 5 s
* loads the PDK models.
* ---------------------------------------------------------------------------

.param read_per_ff = 1.6n
.param read_length = {read_per_ff * dout_load / 1f}
.param cycle       = {read_length + 10n}
.param max_step    = 47p
.csparam read_length = {read_length}
.csparam cycle       = {cycle}
.csparam max_step    = {max_step}

vvdd  vdd  0 {vdd}
vw    w    0 pwl(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0
+ {16 * cycle - 2.05n} 0 {16 * cycle - 1.95n} {vdd} {16 * cycle - 1.05n} {vdd} {16 * cycle - 0.95n} 0)
vwb   wb   0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd}
+ {16 * cycle - 2.05n} {vdd} {16 * cycle - 1.95n} 0 {16 * cycle - 1.05n} 0 {16 * cycle - 0.95n} {vdd})
vdin  din  0 pwl(0 {vdd} {16 * cycle - 3n} {vdd} {16 * cycle - 2.9n} 0)
vr    r    0 pulse(0 {vdd} 4.95n 100p 100p {read_length - 100p} {cycle})
vrb   rb   0 pulse({vdd} 0 4.95n 100p 100p {read_length - 100p} {cycle})
xdut  din dout w wb r rb vdd 0 sram10t

* Data_Out line, reset to the rail opposite the stored value between reads
cload  dout   0      {dout_load}
vreset reset  0      pwl(0 0 {16 * cycle - 3n} 0 {16 * cycle - 2.9n} {vdd})
vctl   ctl    0      pulse(1 0 4.5n 100p 100p {read_length + 0.9n} {cycle})
sreset dout   reset  ctl 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

* Forcing leg for the trip point, opened to 1 Tohm during the reads
vforceq forceq 0 0
rforceq forceq xdut.q 1e12

.control
* Every edge is a corner of a pulse or pwl source, where ngspice sets a
* breakpoint. The maximum step is kept off the 10 ps grid of the edges,
* because steps of a whole fraction of it (20 ps, 40 ps) land a few ULP
* short of an edge late in the run, and ngspice then stops with a timestep
* too small.
let stop = 32 * cycle
tran 10p $&stop 0 $&max_step
let supply = v(vdd)[0]
let half = supply / 2
let top = 0.9 * supply
let bottom = 0.1 * supply
let step = supply / 1200
set supply = $&supply
set step = $&step

* Q excursions
let last_one = 16 * cycle - 4e-9
let first_zero = 16 * cycle + 5e-9
meas tran q1_min_v min v(xdut.q) from=5e-9 to=$&last_one
meas tran q0_max_v max v(xdut.q) from=$&first_zero to=$&stop
let q1_min_mv = q1_min_v * 1000
let q0_max_mv = q0_max_v * 1000

* Data_Out as R starts to fall, and Q 1.5 ns after R has fallen
let flips = 0
let reads_short = 0
let dout1_min_mv = supply * 1000
let dout0_max_mv = 0
let n = 0
while n lt 32
  let number = n % 16 + 1
  let ends = 4.95e-9 + read_length + n * cycle
  let after = ends + 1.55e-9
  if n lt 16
    meas tran dout1_{$&number}_v find v(dout) at=$&ends
    meas tran q1_{$&number}_v find v(xdut.q) at=$&after
    let level = dout1_{$&number}_v
    let dout1_min_mv = min(dout1_min_mv, level * 1000)
    let reads_short = reads_short + (level lt top)
    let flips = flips + (q1_{$&number}_v lt half)
  else
    meas tran dout0_{$&number}_v find v(dout) at=$&ends
    meas tran q0_{$&number}_v find v(xdut.q) at=$&after
    let level = dout0_{$&number}_v
    let dout0_max_mv = max(dout0_max_mv, level * 1000)
    let reads_short = reads_short + (level gt bottom)
    let flips = flips + (q0_{$&number}_v gt half)
  end
  let n = n + 1
end
set q1_min_mv = $&q1_min_mv
set q0_max_mv = $&q0_max_mv
set dout1_min_mv = $&dout1_min_mv
set dout0_max_mv = $&dout0_max_mv
set reads_short = $&reads_short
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

* A read that leaves Data_Out short of 90% of its swing prints no flips, so
* read_no_flip fails on the missing figure rather than passing a short read.
echo q1_min_mv = $q1_min_mv
echo q0_max_mv = $q0_max_mv
echo dout1_min_mv = $dout1_min_mv
echo dout0_max_mv = $dout0_max_mv
echo reads_short = $reads_short
if $reads_short = 0
  echo flips = $flips
end
print trip_mv margin_mv
.endc
.end

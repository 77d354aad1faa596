* retention.sp  Hold butterflies from vdd down in 10 mV steps
* ---------------------------------------------------------------------------
* The hold butterfly of the hold bench is swept at each supply from vdd
* down to 20 mV. The curves go to retention_NNN_*.txt, and the post script
* finds the lowest supply whose butterfly still has two lobes.
* ---------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vw    w    0 0
vwb   wb   0 {vdd}
vr    r    0 0
vrb   rb   0 {vdd}
vdin  din  0 0
vdout dout 0 0
xdut  din dout w wb r rb vdd 0 sram10t

vforceq  forceq  0 0
vforceqb forceqb 0 0
rforceq  forceq  xdut.q  1e-3
rforceqb forceqb xdut.qb 1e12

.control
set wr_singlescale
op
let top = v(vdd)
let count = floor((top - 0.02) / 0.01 + 0.5) + 1
set top = $&top
set count = $&count

* The counter is a variable, because every sweep starts a new plot
set index = 0
while $index lt $count
  let supply = $top - 0.01 * $index
  let step = supply / 240
  set supply = $&supply
  set step = $&step
  alter vvdd dc = $supply
  alter vwb dc = $supply
  alter vrb dc = $supply

  alter rforceq  = 1e-3
  alter rforceqb = 1e12
  dc vforceq 0 $supply $step
  wrdata retention_{$index}_forward.txt v(xdut.qb)
  alter rforceq  = 1e12
  alter rforceqb = 1e-3
  dc vforceqb 0 $supply $step
  wrdata retention_{$index}_backward.txt v(xdut.q)
  let next = $index + 1
  set index = $&next
end
.endc
.end

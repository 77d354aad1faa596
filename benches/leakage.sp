* leakage.sp  Hold leakage of each stored value and line state
* ---------------------------------------------------------------------------
* A 1 is written and held with Data_In and Data_Out at each pair of rails,
* 25 ns each, then a 0 is written and held the same way. The current of
* every source at vdd is summed at the end of each state.
* ---------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vw    w    0 pwl(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0 109.95n 0 110.05n {vdd} 110.95n {vdd} 111.05n 0)
vwb   wb   0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd} 109.95n {vdd} 110.05n 0 110.95n 0 111.05n {vdd})
vr    r    0 0
vrb   rb   0 {vdd}
vdin  din  0 pwl(0 {vdd} 4n {vdd} 4.1n 0 55n 0 55.1n {vdd} 106n {vdd} 106.1n 0 165n 0 165.1n {vdd})
vdout dout 0 pwl(0 0 30n 0 30.1n {vdd} 55n {vdd} 55.1n 0 80n 0 80.1n {vdd} 106n {vdd} 106.1n 0
+ 140n 0 140.1n {vdd} 165n {vdd} 165.1n 0 190n 0 190.1n {vdd})
xdut  din dout w wb r rb vdd 0 sram10t

.control
tran 10p 215n
let half = v(vdd)[0] / 2
let total = -i(vvdd) - i(vwb) - i(vrb) - (v(din) gt half) * i(vdin) - (v(dout) gt half) * i(vdout)
let stored = v(xdut.q) gt half
linearize total stored

* Stored 1 over the first four states, stored 0 over the last four
compose ends values 29e-9 54e-9 79e-9 104e-9 139e-9 164e-9 189e-9 214e-9
compose expected values 1 1 1 1 0 0 0 0
let worst = 0
let lost = 0
let k = 0
while k lt 8
  let index = floor(ends[k] / 10e-12)
  if total[index] gt worst
    let worst = total[index]
  end
  if stored[index] ne expected[k]
    let lost = lost + 1
  end
  let k = k + 1
end

* A cell that lost its bit has no hold leakage to report
if lost eq 0
  let ileak_na = worst * 1e9
  print ileak_na
end
print lost
.endc
.end

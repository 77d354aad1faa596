* access.sp  Read access time into a Data_Out load of {cload}
* ---------------------------------------------------------------------------
* A 1 is written and read with Data_Out released from 0 V as R rises, then
* a 0 is written and read with Data_Out released from vdd. Each read lasts
* 400 ns, and t50 runs from R at 50% to Data_Out at 50%. t50_ns is printed
* only when both reads reach 50% inside their window and the cell still
* holds its bit at the end, because a large load can flip the cell.
* ---------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vw    w    0 pwl(0 0 0.95n 0 1.05n {vdd} 1.95n {vdd} 2.05n 0 409.95n 0 410.05n {vdd} 410.95n {vdd} 411.05n 0)
vwb   wb   0 pwl(0 {vdd} 0.95n {vdd} 1.05n 0 1.95n 0 2.05n {vdd} 409.95n {vdd} 410.05n 0 410.95n 0 411.05n {vdd})
vdin  din  0 pwl(0 {vdd} 408n {vdd} 408.1n 0)
vr    r    0 pwl(0 0 4.95n 0 5.05n {vdd} 404.95n {vdd} 405.05n 0 414.95n 0 415.05n {vdd} 814.95n {vdd} 815.05n 0)
vrb   rb   0 pwl(0 {vdd} 4.95n {vdd} 5.05n 0 404.95n 0 405.05n {vdd} 414.95n {vdd} 415.05n 0 814.95n 0 815.05n {vdd})
xdut  din dout w wb r rb vdd 0 sram10t

* Data_Out load, held at the rail opposite the stored value until R rises.
* The line is pulled past vdd/2 after each window, so that both crossings
* exist even where a read fails.
cload  dout   0      {cload}
vreset reset  0      pwl(0 0 408n 0 408.1n {vdd} 818n {vdd} 818.1n 0)
vctl   ctl    0      pwl(0 1 4.5n 1 4.6n 0 406n 0 406.1n 1 414.5n 1 414.6n 0 816n 0 816.1n 1)
sreset dout   reset  ctl 0 reset_switch
.model reset_switch sw vt=0.5 vh=0.1 ron=100 roff=1e12

.control
tran 50p 825n
let half = v(vdd)[0] / 2
meas tran cross1 when v(dout)=half rise=1 td=5n
meas tran cross0 when v(dout)=half fall=1 td=415n
meas tran kept1 find v(xdut.q) at=404n
meas tran kept0 find v(xdut.q) at=814n
let found = (cross1 lt 405e-9) * (cross0 lt 815e-9) * (kept1 gt half) * (kept0 lt half)
if found
  let t50_ns = max(cross1 - 5e-9, cross0 - 415e-9) * 1e9
  print t50_ns
end
let read_lost = 1 - found
print read_lost
.endc
.end

* hold.sp  Hold butterfly of the 10T bitcell
* ---------------------------------------------------------------------------
* Q is forced and QB read, then QB is forced and Q read, each through a
* 1 mohm leg whose partner leg is opened to 1 Tohm by alter. The two curves
* go to hold_forward.txt and hold_backward.txt for the SNM post script.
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

* the supply is read from an operating point, because braces are not
* evaluated inside .control, and kept as variables across plots
op
let supply = v(vdd)
let step = supply / 240
set top = $&supply
set step = $&step

dc vforceq 0 $top $step
wrdata hold_forward.txt v(xdut.qb)

alter rforceq  = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $top $step
wrdata hold_backward.txt v(xdut.q)
.endc
.end

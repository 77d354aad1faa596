* read.sp  Read butterflies of the 10T bitcell
* ---------------------------------------------------------------------------
* As the hold butterfly, with R asserted, once with Data_Out at vdd and once
* at 0 V. The four curves go to read_*.txt for the SNM post script, which
* reports the smallest lobe of both butterflies.
* ---------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vw    w    0 0
vwb   wb   0 {vdd}
vr    r    0 {vdd}
vrb   rb   0 0
vdin  din  0 0
vdout dout 0 {vdd}
xdut  din dout w wb r rb vdd 0 sram10t

vforceq  forceq  0 0
vforceqb forceqb 0 0
rforceq  forceq  xdut.q  1e-3
rforceqb forceqb xdut.qb 1e12

.control
set wr_singlescale
op
let supply = v(vdd)
let step = supply / 240
set top = $&supply
set step = $&step

* Data_Out at vdd
dc vforceq 0 $top $step
wrdata read_high_forward.txt v(xdut.qb)
alter rforceq  = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $top $step
wrdata read_high_backward.txt v(xdut.q)

* Data_Out at 0 V
alter vdout dc = 0
dc vforceqb 0 $top $step
wrdata read_low_backward.txt v(xdut.q)
alter rforceq  = 1e-3
alter rforceqb = 1e12
dc vforceq 0 $top $step
wrdata read_low_forward.txt v(xdut.qb)
.endc
.end

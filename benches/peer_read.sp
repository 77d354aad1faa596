* peer_read.sp  Read butterfly of the 6T peer cell
* ---------------------------------------------------------------------------

* read state
vvdd  vdd 0 {vdd}
vwl   wl  0 {vdd}
vbl   bl  0 {vdd}
vblb  blb 0 {vdd}
xdut  bl blb wl vdd 0 sram6t

* Each node is forced through a 1 mohm leg. alter opens the leg that is
* not in use to 1 Tohm, so only one node is forced at a time.
vforceq  forceq  0 0
vforceqb forceqb 0 0
rforceq  forceq  xdut.q  1e-3
rforceqb forceqb xdut.qb 1e12

.control
set wr_singlescale

* the supply is read from an operating point, because braces are not
* evaluated inside .control
op
let supply = v(vdd)
let step = supply / 240
set top = $&supply
set step = $&step

* Q forced, QB read
dc vforceq 0 $top $step
wrdata peer_read_forward.txt v(xdut.qb)

* QB forced, Q read
alter rforceq  = 1e12
alter rforceqb = 1e-3
dc vforceqb 0 $top $step
wrdata peer_read_backward.txt v(xdut.q)
.endc
.end

* write_trip.sp  Data_In level that flips the cell with W asserted
* ---------------------------------------------------------------------------
* With W asserted, TH is open and Q follows Data_In, while X follows through
* both inverters. Where X rises through Data_In the loop, once TH closes,
* settles to a 1, so that crossing is the write trip point.
* ---------------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vw    w    0 {vdd}
vwb   wb   0 0
vr    r    0 0
vrb   rb   0 {vdd}
vdin  din  0 0
vdout dout 0 0
xdut  din dout w wb r rb vdd 0 sram10t

.control
op
let supply = v(vdd)
let step = supply / 1200
set top = $&supply
set step = $&step
dc vdin 0 $top $step
let gap = v(xdut.x) - v(din)
meas dc trip_v when gap=0 rise=1 from=0.01
let trip_mv = trip_v * 1000
print trip_mv
.endc
.end

v {xschem version=3.4.7 file_version=1.2
* << note | xschem_text >>
}
G {}
K {}
V {}
S {}
E {}
T {<< note | xschem_text >>} << note_x >> << note_y >> 0 0 0.3 0.3 {}
<% for port in ports %>
C {<< port.symbol >>} << port.x >> << port.y >> 0 0 {name=p<< loop.index >> lab=<< port.name >>}
<% endfor %>
<% for device in devices %>
C {sky130_fd_pr/<< device.flavour >>.sym} << device.x >> << device.y >> 0 0 {name=<< device.name >>
W=<< device.w >>
L=<< device.l >>
nf=1
mult=1
model=<< device.flavour >>
spiceprefix=X
}
<% for label in device.labels %>
C {lab_pin.sym} << label.x >> << label.y >> 0 << label.flip >> {name=l_<< device.name | lower >>_<< label.pin >> lab=<< label.net >>}
<% endfor %>
<% endfor %>

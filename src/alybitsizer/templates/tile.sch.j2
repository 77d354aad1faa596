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
<% for copy in copies %>
C {<< copy.symbol >>} << copy.x >> << copy.y >> 0 0 {name=<< copy.name >>}
<% for label in copy.labels %>
C {lab_pin.sym} << label.x >> << label.y >> << label.rotation >> << label.flip >> {name=<< label.name >> lab=<< label.net >>}
<% endfor %>
<% endfor %>

v {xschem version=3.4.7 file_version=1.2
* << note | xschem_text >>
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 << box.left >> << box.top >> << box.right >> << box.top >> {}
L 4 << box.left >> << box.bottom >> << box.right >> << box.bottom >> {}
L 4 << box.left >> << box.top >> << box.left >> << box.bottom >> {}
L 4 << box.right >> << box.top >> << box.right >> << box.bottom >> {}
T {@symname} << box.left + 10 >> << box.bottom - 30 >> 0 0 0.3 0.3 {}
T {@name} << box.left >> << box.top - 30 >> 0 0 0.2 0.2 {}
<% for pin in pins %>
B 5 << pin.x - 2.5 >> << pin.y - 2.5 >> << pin.x + 2.5 >> << pin.y + 2.5 >> {name=<< pin.name >> dir=<< pin.direction >>}
L 4 << pin.x >> << pin.y >> << pin.stub_x >> << pin.stub_y >> {}
T {<< pin.name >>} << pin.text_x >> << pin.text_y >> 0 << pin.text_flip >> 0.2 0.2 {}
<% endfor %>

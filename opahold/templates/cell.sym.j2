v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 80 -50 80 50 {}
L 4 80 50 -80 50 {}
L 4 -80 50 -80 -50 {}
{% for pin in symbol_pins %}
L 4 {{ pin.line }} {}
{% endfor %}
{% for pin in symbol_pins %}
B 5 {{ pin.box }} {name={{ pin.name }} dir={{ pin.direction }}}
{% endfor %}
T {@symname} 0 -10 0 0 0.25 0.25 {hcenter=true}
T { {{- generated }}; remake with {{ remake -}} } -80 80 0 0 0.1 0.1 {hide=true}
T {@name} 85 -65 0 0 0.2 0.2 {}
{% for pin in symbol_pins %}
T { {{- pin.name -}} } {{ pin.text }} 0 0 0.15 0.15 {}
{% endfor %}

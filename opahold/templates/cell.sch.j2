v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T { {{- generated }}; remake with {{ remake -}} } 0 -220 0 0 0.4 0.4 {}
{% for port in port_lines %}
C { {{- port.symbol -}} } {{ port.x }} {{ port.y }} 0 0 { {{- port.attributes -}} }
{% endfor %}
{% for instance in instances %}
C { {{- instance.symbol -}} } {{ instance.x }} {{ instance.y }} 0 0 { {{- instance.attributes -}} }
{% for label in instance.labels %}
C {lab_pin.sym} {{ label.x }} {{ label.y }} 0 {{ label.flip }} { {{- label.attributes -}} }
{% endfor %}
{% endfor %}

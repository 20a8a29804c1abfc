{#- ----------------------------------------------------------------------------
    testbench.sch.j2    layout shared by the testbenches of the cell
    ---------------------------------------------------------------------------- -#}
{% set values = benches[bench][flavour] %}
v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T { {{- generated }}, {{ bench_sources }}; remake with {{ remake -}} } -760 -300 0 0 0.4 0.4 {}
T {tb_{{ bench }}, {{ flavour }} form} -760 -240 0 0 0.3 0.3 {}
C {bootstrap_switch.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} 0 -70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 70 0 0 {name=l2 lab=0}
C {lab_pin.sym} -100 -20 0 0 {name=l3 lab=clk}
C {lab_pin.sym} -100 20 0 0 {name=l4 lab=vin}
C {lab_pin.sym} 100 0 0 1 {name=l5 lab=vout}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=CS model=cap_cmim w={{ cs_side }}e-6 l={{ cs_side }}e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vout}
C {lab_pin.sym} 300 90 0 0 {name=l7 lab=0}
C {vsource.sym} -400 0 0 0 {name=VDD value="{{ values.supply }}"}
C {lab_pin.sym} -400 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -400 30 0 0 {name=l9 lab=0}
C {vsource.sym} -550 0 0 0 {name=VCLK value="{{ values.clock }}"}
C {lab_pin.sym} -550 -30 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -550 30 0 0 {name=l11 lab=0}
C {vsource.sym} -700 0 0 0 {name=VIN value="{{ values.input }}"}
C {lab_pin.sym} -700 -30 0 0 {name=l12 lab=vin}
C {lab_pin.sym} -700 30 0 0 {name=l13 lab=0}
{% if values.current is defined %}
C {isource.sym} 450 60 0 0 {name=ITEST value="{{ values.current }}"}
C {lab_pin.sym} 450 30 0 0 {name=l14 lab=0}
C {lab_pin.sym} 450 90 0 0 {name=l15 lab=vout}
{% endif %}
{% if flavour == "cace" %}
C {code_shown.sym} -760 200 0 0 {name=MODELS only_toplevel=true value="
{{ models }}
"}
{% endif %}
C {code_shown.sym} 0 200 0 0 {name=CONTROL only_toplevel=true value="
{{ values.control }}
"}

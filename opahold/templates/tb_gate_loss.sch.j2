{#- ----------------------------------------------------------------------------
    tb_gate_loss.sch.j2    testbench of the gate-voltage loss in track
    ---------------------------------------------------------------------------- -#}
{% extends "testbench.sch.j2" %}
{% set bench = "gate_loss" %}

{#- ----------------------------------------------------------------------------
    tb_ron.sch.j2    testbench of the on-resistance over the input
    ---------------------------------------------------------------------------- -#}
{% extends "testbench.sch.j2" %}
{% set bench = "ron" %}

{#- ----------------------------------------------------------------------------
    tb_settle.sch.j2    testbench of full-scale settling
    ---------------------------------------------------------------------------- -#}
{% extends "testbench.sch.j2" %}
{% set bench = "settle" %}

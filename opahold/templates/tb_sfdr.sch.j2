{#- ----------------------------------------------------------------------------
    tb_sfdr.sch.j2    testbench of the SFDR of the held values
    ---------------------------------------------------------------------------- -#}
{% extends "testbench.sch.j2" %}
{% set bench = "sfdr" %}

{#- ----------------------------------------------------------------------------
    bootstrap_switch.yaml.j2    CACE datasheet of the cell
    ---------------------------------------------------------------------------- -#}
# {{ generated }}, {{ bench_sources }}; remake with {{ remake }}

name: {{ cell }}
description: {{ datasheet.description }}
PDK: {{ datasheet.kit }}
cace_format: 5.2

paths:
  root:      ..
  schematic: xschem
  netlist:   {{ project }}/build/cace/netlist
  templates: cace/templates
  scripts:   {{ scripts }}
  runs:      {{ project }}/build/cace/runs

pins:
{% for pin in datasheet.pins %}
  {{ pin.name }}:
    description: {{ pin.description }}
    type:        {{ pin.type }}
    direction:   {{ pin.direction }}
{% if pin.vmin is defined %}
    Vmin:        {{ pin.vmin }}
    Vmax:        {{ pin.vmax }}
{% endif %}
{% endfor %}

# The locked corners tie supply, temperature and the model sections
# together, and CACE crosses every condition with every other, so the
# conditions hold the typical corner. opahold sim --corner runs another.
default_conditions:
{% for condition in datasheet.conditions %}
  {{ condition.name }}:
    description: {{ condition.description }}
    display:     {{ condition.display }}
{% if condition.unit %}
    unit:        "{{ condition.unit }}"
{% endif %}
    typical:     {{ condition.typical }}
{% endfor %}

parameters:
{% for parameter in datasheet.parameters %}
  {{ parameter.key }}:
    display:     {{ parameter.display }}
    description: {{ parameter.description }}
    spec:
      {{ parameter.key }}:
        display: {{ parameter.display }}
        unit:    "{{ parameter.unit }}"
{% if parameter.bounds %}
{% for bound, value in parameter.bounds %}
        {{ bound }}:
          value: {{ value }}
{% endfor %}
{% else %}
        typical:
          value: any
{% endif %}
    tool:
      ngspice:
        template:         tb_{{ parameter.bench }}.sch
        format:           ascii
        suffix:           .data
        variables:        [{{ parameter.columns | join(", ") }}]
        script:           {{ parameter.bench }}.py
        script_variables: [{{ parameter.figures | join(", ") }}]
{% endfor %}

# A one-device switch for the tests of opahold sim, written by hand.

name: tiny
description: one hv nmos between A and B, gate on G
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root:      ..
  schematic: xschem
  templates: cace/templates
  scripts:   cace/scripts

pins:
  G:   {description: gate, type: signal, direction: input}
  A:   {description: drain, type: signal, direction: inout}
  B:   {description: source, type: signal, direction: inout}
  VSS: {description: bulk, type: ground, direction: inout}

default_conditions:
  vdd:         {description: gate voltage, display: VG, unit: "V", typical: 3.3}
  temperature: {description: temperature, display: Temperature, unit: "°C", typical: 27}
  corner:      {description: MOS corner, display: Corner, typical: mos_tt}

parameters:
  ron:
    display: On-resistance
    spec:
      ron:
        display: Ron
        unit:    "ohm"
        maximum:
          value: 2000
    tool:
      ngspice:
        template:         tb_tiny.sch
        format:           ascii
        suffix:           .data
        variables:        [time, gate, current]
        script:           tiny.py
        script_variables: [ron]
  gate:
    display: Gate voltage
    spec:
      gate:
        display: Gate
        unit:    "V"
        typical:
          value: any
    tool:
      ngspice:
        template:  tb_tiny.sch
        format:    ascii
        suffix:    .data
        variables: [time, gate, current]

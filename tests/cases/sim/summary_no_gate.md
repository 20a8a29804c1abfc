Summary that CACE 2.13.0 wrote for the datasheet tests/cases/sim/tiny/cace/tiny.yaml, with the gate result turned into an error without a value, for the tests of opahold sim.

# CACE Summary for tiny

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ron                  | ngspice              | ron                  |               ​ |          ​ |            ​ |          ​ |     2000 ohm | 189.162 ohm |   Pass ✅    |
| Gate                 | ngspice              | gate                 |               ​ |          ​ |          any |          ​ |            ​ |          ​ |   Error ❗   |


Summary that CACE 2.13.0 wrote for the datasheet tests/cases/sim/tiny/cace/tiny.yaml, with the Ron value garbled, for the tests of opahold sim.

# CACE Summary for tiny

**netlist source**: schematic

|      Parameter       |         Tool         |     Result      | Min Limit  |  Min Value   | Typ Target |  Typ Value   | Max Limit  |  Max Value   |  Status  |
| :------------------- | :------------------- | :-------------- | ---------: | -----------: | ---------: | -----------: | ---------: | -----------: | :------: |
| Ron                  | ngspice              | ron                  |               ​ |          ​ |            ​ |          ​ |     2000 ohm | 18x.162 ohm |   Pass ✅    |
| Gate                 | ngspice              | gate                 |               ​ |          ​ |          any |    3.300 V |            ​ |          ​ |   Pass ✅    |


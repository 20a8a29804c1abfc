# ----------------------------------------------------------------------------
# kit.py    stated ratings of the kit's MOS devices
# ----------------------------------------------------------------------------

import dataclasses


@dataclasses.dataclass(frozen=True)
class DeviceRating:
    model:          str
    gate_oxide_v:   float
    rated_temp_c:   float
    min_length_um:  float
    drain_source_v: float
    junction_v:     float
    soa:            dict

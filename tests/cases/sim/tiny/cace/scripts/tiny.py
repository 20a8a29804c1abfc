# ----------------------------------------------------------------------------
# tiny.py    CACE figure of the tiny switch, on-resistance at 0.1 V
# ----------------------------------------------------------------------------

import statistics


def postprocess(results, conditions):
    return {"ron": [statistics.median(0.1 / abs(current) for current in results["current"])]}

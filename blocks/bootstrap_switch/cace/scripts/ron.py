# ----------------------------------------------------------------------------
# ron.py    CACE figures of one run of the ron bench
# ----------------------------------------------------------------------------

from opahold import testbench


# CACE hangs when a user script prints, since it routes the script's output
# back through its own logger, so errors leave as exceptions only.
def postprocess(results, conditions):
    return testbench.cace_results("ron", results, conditions)

# ----------------------------------------------------------------------------
# stand_in_cace.py    stand-in for CACE that leaves a given summary
# ----------------------------------------------------------------------------

import os
import shutil
import sys
from pathlib import Path


def main():
    arguments = sys.argv[1:]
    runs = Path(arguments[arguments.index("--run-path") + 1])
    run = runs / "RUN_stand_in"
    run.mkdir(parents=True)
    shutil.copy(os.environ["STAND_IN_SUMMARY"], run / "summary.md")
    return int(os.environ.get("STAND_IN_EXIT", "0"))


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# sfdr_post.py    SFDR figures of one run of the sfdr bench
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from opahold.sfdr import SfdrError, sfdr_of_file  # noqa: E402

WAVE_FILE = "sfdr_wave.txt"


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("sfdr_post: SIGNOFF_DIR is not set, so the run folder is unknown", file=sys.stderr)
        return 1
    try:
        result = sfdr_of_file(Path(folder) / WAVE_FILE)
    except SfdrError as error:
        print(f"sfdr_post: {error}", file=sys.stderr)
        return 1
    print(result.lines())
    return 0


if __name__ == "__main__":
    sys.exit(main())

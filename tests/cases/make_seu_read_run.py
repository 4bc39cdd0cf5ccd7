"""Figures file of the strike-during-read deck at tt_27, copied from a whole signoff run of the cell"""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
RUN = ROOT / "build" / "signoff" / "rhsp16t" / "spec" / "seu_read" / "tt_27" / "seu_read.txt"
CASE = ROOT / "tests" / "cases" / "seu_read_tt_27_extracted.txt"


def main():
    if not RUN.is_file():
        print(f"make_seu_read_run: {RUN} is missing; run signoff run signoff/rhsp16t.toml first", file=sys.stderr)
        return 1
    shutil.copyfile(RUN, CASE)
    print(f"make_seu_read_run: wrote {CASE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

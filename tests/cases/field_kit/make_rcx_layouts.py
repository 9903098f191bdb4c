#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_rcx_layouts.py  M2 line layouts for the OpenRCX reading of the rules
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent))

from atterm.field import rcx  # noqa: E402


def main(folder=HERE):
    folder = Path(folder)
    for layout in rcx.LAYOUTS:
        (folder / f"m2_{layout}.def").write_text(rcx.def_text(layout))


if __name__ == "__main__":
    main()

#-------------------------------------------------------------------------------
# standby.py   standby power of the whole IP
#-------------------------------------------------------------------------------
import argparse
import os
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import ipdeck  # noqa: E402
import spicerun  # noqa: E402


def deck(corner):
    """standby.sp with its include lines replaced by the corner's cells."""
    body = (HERE / "standby.sp").read_text()
    title, _, rest = body.partition("\n")
    rest = "\n".join(l for l in rest.splitlines() if not re.match(r"\s*\.include\s", l, re.I))
    return "\n".join(ipdeck.preamble(title, corner)) + "\n" + rest + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="standby bench")
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", str(ipdeck.ROOT / "runs" / "standby")))
    a = ap.parse_args(argv)
    figs, _ = spicerun.run(deck(a.corner), a.dir, name="standby")
    if "power_uw" not in figs:
        print("standby: no power_uw in the log", file=sys.stderr)
        return 1
    print(f"power_uw = {figs['power_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------------
# corrector_post.py      reference edges that reach phi0
# ----------------------------------------------------------------------------
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon.measure import crossings, unpaired_cycles  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])

deck = (run / "run.sp").read_text()


def parameter(name):
    found = re.findall(rf"^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", deck, re.M)
    if not found:
        sys.exit(f"corrector_post: no {name} in the deck")
    return float(found[-1])


tref = 1e-6 / parameter("fref_mhz")
released = parameter("released")

waves = read_wrdata(run / "corrector.dat", ["v(ref_in)", "v(phi0)"])
t = waves["time"]
reference = crossings(t, waves["v(ref_in)"], vdd / 2, "rise")

# a phi0 that never rises has lost every edge, which is a figure, not an error
try:
    output = crossings(t, waves["v(phi0)"], vdd / 2, "rise")
except ValueError:
    output = np.empty(0)

# every reference cycle from the preset's release to the end of the run
lost = unpaired_cycles(reference, output, released * tref, t[-1])
print(f"corrector_post: {np.count_nonzero(reference >= released * tref)} reference "
      f"rises from the release, {output.size} phi0 rises in the run")
print(f"lost_edges = {lost}")

# ----------------------------------------------------------------------------
# tail_post.py           toggles of the dead-line flop
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from tenon import loop  # noqa: E402
from tenon.waves import read_wrdata  # noqa: E402

# A toggle must follow its phi9 fall well inside the shortest stage delay at
# lock, so the logic's synchroniser sees one change a cycle.
TOGGLE_WINDOW = 1e-9

run = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
corner = os.environ.get("SIGNOFF_CORNER", "?")

waves = read_wrdata(run / "tail.dat", ["v(phi9)", "v(tail)"])
delays, misses = loop.toggle_delays(waves["time"], waves["v(phi9)"], waves["v(tail)"],
                                    vdd, TOGGLE_WINDOW)

print(f"tail run at {corner}: {delays.size + misses} phi9 falls, clock stopped low "
      f"and high (schematic netlists)")
print(f"tail_misses = {misses}")
if delays.size:
    print(f"tail_delay_max_ps = {1e12 * delays.max():.1f}")

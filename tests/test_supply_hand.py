import re
import subprocess
import sys
from pathlib import Path

import pytest

from feltile.sizing import opoint
from feltile.sizing.switches import START_PARK
from post_helpers import ngspice

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt"
FRAME = 1e-3            # s
ENABLED = 10e-6         # s, the supply_avg row's window
STATE = """vdd vdd 0 {{vdd}}
vref vref 0 0.3
ib vdd ib 100n
ven en 0 {enable}
vrst rst 0 {{vdd}}
vsel sel 0 0
vpark park 0 {park}
xfe vdd 0 in out vref ib en rst sel park frontend
cpd in 0 10p
rpd in 0 1g
.control
set num_threads=1
op
let supply = -i(vdd)
echo "supply_a = $&supply"
.endc
.end
"""


def state_current(netlist, folder, enable, park):
    text = f"supply state\n{opoint.header(CORNER)}\n{netlist}\n" + STATE.format(enable=enable, park=park)
    return float(re.search(r"supply_a = (\S+)", ngspice(text, folder))[1])


def estimate_ua(parked, enabled, off):
    """Average VDD current of the 1% frame from three operating points.

    The start-up park runs the block at the parked state's current, most of it in the replica, which is the
    largest part of the switching charge. The kick and the logic are left out (a few pC).
    """
    charge = parked * START_PARK + enabled * (ENABLED - START_PARK) + off * (FRAME - ENABLED)
    return 1e6 * charge / FRAME


def test_estimate_by_hand():
    # 86 uA x 0.8 us + 25 uA x 9.2 us + 0.1 uA x 990 us = 68.8 + 230 + 99 pC in 1 ms
    assert estimate_ua(86e-6, 25e-6, 0.1e-6) == pytest.approx(0.3978, abs=1e-4)


def test_bench_against_the_operating_points(tmp_path):
    built = ROOT / "build" / "xschem" / "frontend.spice"
    if not built.is_file():
        raise FileNotFoundError(f"{built} is not built; run make first")
    netlist = built.read_text()
    parked = state_current(netlist, tmp_path / "parked", "{vdd}", "{vdd}")
    enabled = state_current(netlist, tmp_path / "enabled", "{vdd}", "0")
    off = state_current(netlist, tmp_path / "off", "0", "0")

    body = (ROOT / "benches" / "supply.sp").read_text().split("\n", 1)[1]
    ngspice(f"supply at {CORNER}\n{opoint.header(CORNER)}\n{netlist}\n{body}", tmp_path / "bench")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post_supply.py"), "--file",
                           str(tmp_path / "bench" / "supply.txt")], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", post.stdout)}
    assert "iavg_ua" in figures, post.stdout + post.stderr
    assert figures["iavg_ua"] / estimate_ua(parked, enabled, off) == pytest.approx(1, abs=0.1)

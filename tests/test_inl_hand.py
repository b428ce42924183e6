import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from feltile.sizing import opoint

ROOT = Path(__file__).resolve().parents[1]
CORNER = "ss_hot"
BANK = 8.73e-12         # 10 pF bank at the low MiM corner
PHOTODIODE = 10e-12
C_IN = 1.2e-12


def deck(name, netlist, folder):
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    text = f"{name} at {CORNER}\n{opoint.header(CORNER)}\n{netlist}\n{body}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-500:]
    return done.stdout


def predicted_inl_pct(gain_low_db, gain_high_db, low, high):
    """Virtual-ground error with a gain that moves linearly with OUT, against the end-point line.

    OUT is (Q/Cint)(1 - d(V)) with d = (1/beta)/A(V). A d that moves by k per volt bows the line by
    k (span)^2 / 4 at mid-span.
    """
    noise_gain = (BANK + PHOTODIODE + C_IN) / BANK
    error_low = noise_gain / 10 ** (gain_low_db / 20)
    error_high = noise_gain / 10 ** (gain_high_db / 20)
    slope = (error_high - error_low) / (high - low)
    span = high - low
    return 100 * abs(slope) * span ** 2 / 4


def test_prediction_by_hand():
    # 1/beta = 19.93/8.73 = 2.283; 2.283/10^(74/20) = 4.55e-4 and 2.283/10^(72/20) = 5.73e-4,
    # 1.18e-4 over 1.195 V is 9.88e-5 per volt, bowing 9.88e-5 x 1.195^2 / 4 = 3.53e-5 V.
    assert predicted_inl_pct(74.0, 72.0, 0.25, 1.445) == pytest.approx(3.53e-3, rel=2e-2)


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: at ss_hot the bench's INL (0.015% in this run, 0.023% in "
                                       "signoff's) is three to five times the virtual-ground prediction (0.0044%); "
                                       "the first step follows the start-up and the others a reset, and that "
                                       "difference dominates")
def test_bench_inl_against_the_virtual_ground_error(tmp_path):
    built = ROOT / "build" / "xschem" / "frontend.spice"
    if not built.is_file():
        raise FileNotFoundError(f"{built} is not built; run make first")
    netlist = built.read_text()
    gains = deck("ota_gain", (ROOT / "schematics" / "ota.spice").read_text(), tmp_path / "gain")
    low = float(re.search(r"gain_low_db = (\S+)", gains)[1])
    high = float(re.search(r"gain_high_db = (\S+)", gains)[1])
    deck("linearity", netlist, tmp_path / "linearity")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post_linearity.py"), "--file",
                           str(tmp_path / "linearity" / "linearity.txt")], capture_output=True, text=True)
    steps = dict(re.findall(r"(\w+) = (\S+)", post.stdout))
    top = 0.30 + float(steps["step_1ua_v"])
    bench = float(steps["inl_pct"])
    predicted = predicted_inl_pct(low, high, 0.30, top)
    assert math.isfinite(bench) and 0.5 < bench / predicted < 2

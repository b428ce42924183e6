import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from feltile.sizing import opoint
from post_helpers import ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import post_linearity_chained  # noqa: E402
import post_mismatch  # noqa: E402

CORNER = "ss_hot"
BANK = 8.73e-12         # 10 pF bank at the low MiM corner
PHOTODIODE = 10e-12
C_IN = 1.2e-12
NOISE_GAIN = (BANK + PHOTODIODE + C_IN) / BANK
READ_DELAY = 2e-6


def deck(name, netlist, folder, vectors=""):
    body = (ROOT / "benches" / f"{name}.sp").read_text().split("\n", 1)[1]
    if vectors:
        body = re.sub(r"^(wrdata .*)$", rf"\1 {vectors}", body, count=1, flags=re.M)
    return ngspice(f"{name} at {CORNER}\n{opoint.header(CORNER)}\n{netlist}\n{body}", folder)


def predicted_inl_pct(gain_low_db, gain_high_db, low, high):
    """Virtual-ground error with a gain that moves linearly with OUT, against the end-point line.

    OUT is (Q/Cint)(1 - d(V)) with d = (1/beta)/A(V). A d that moves by k per volt bows the line by
    k (span)^2 / 4 at mid-span.
    """
    error_low = NOISE_GAIN / 10 ** (gain_low_db / 20)
    error_high = NOISE_GAIN / 10 ** (gain_high_db / 20)
    slope = (error_high - error_low) / (high - low)
    span = high - low
    return 100 * abs(slope) * span ** 2 / 4


def summing_node_inl_pct(time, out, vref, rst, sel, current, vin):
    """Red channel's INL from the move of IN between the fall of RST and the sample, times the noise gain.

    The photocurrent's charge goes onto the bank, and IN moving by dV takes dV (Cpd + Cin) off it, so the
    reading less the ideal I T / Cint is NOISE_GAIN dV plus a constant that the end-point fit removes.
    """
    falls = post_mismatch.edges(time, rst, rst.max() / 2, False)
    currents, moves = [], []
    for start, stop, amplitude in post_linearity_chained.find_pulses(time, current):
        if post_mismatch.at(time, sel, (start + stop) / 2) > sel.max() / 2:
            continue
        fall = max(t for t in falls if t < start)
        currents.append(amplitude)
        moves.append(post_mismatch.at(time, vin, stop + READ_DELAY) - post_mismatch.at(time, vin, fall - 5e-9))
    order = np.argsort(currents)
    currents, moves = np.array(currents)[order], NOISE_GAIN * np.array(moves)[order]
    line = moves[0] + (currents - currents[0]) * (moves[-1] - moves[0]) / (currents[-1] - currents[0])
    return 100 * float(np.max(np.abs(moves - line)))


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    built = ROOT / "build" / "xschem" / "frontend.spice"
    if not built.is_file():
        raise FileNotFoundError(f"{built} is not built; run make first")
    folder = tmp_path_factory.mktemp("linearity")
    deck("linearity", built.read_text(), folder, vectors="v(in)")
    data = np.loadtxt(folder / "linearity.txt")
    np.savetxt(folder / "frames.txt", data[:, :12], fmt="%.12e")
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post_linearity.py"), "--file",
                           str(folder / "frames.txt")], capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)", post.stdout)}
    assert "inl_pct" in figures, post.stdout + post.stderr
    return figures, data[:, 0], [data[:, column] for column in range(1, 14, 2)]


def test_prediction_by_hand():
    # 1/beta = 19.93/8.73 = 2.283; 2.283/10^(74/20) = 4.55e-4 and 2.283/10^(72/20) = 5.73e-4,
    # 1.18e-4 over 1.195 V is 9.88e-5 per volt, bowing 9.88e-5 x 1.195^2 / 4 = 3.53e-5 V.
    assert predicted_inl_pct(74.0, 72.0, 0.25, 1.445) == pytest.approx(3.53e-3, rel=2e-2)


def test_bench_inl_against_the_summing_node(bench):
    figures, time, (out, vref, _, rst, sel, current, vin) = bench
    predicted = summing_node_inl_pct(time, out, vref, rst, sel, current, vin)
    assert 0.8 < figures["inl_red_pct"] / predicted < 1.25


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss: at ss_hot the product frames' INL "
                   "(0.0158% on the schematic) is 3.6 times the virtual-ground prediction from the small-signal "
                   "gains at 0.25 V and 1.445 V (0.0044%), because IN is still settling when the hold samples")
def test_bench_inl_against_the_virtual_ground_error(bench, tmp_path):
    figures, _, _ = bench
    gains = deck("ota_gain", (ROOT / "schematics" / "ota.spice").read_text(), tmp_path / "gain")
    low = float(re.search(r"gain_low_db = (\S+)", gains)[1])
    high = float(re.search(r"gain_high_db = (\S+)", gains)[1])
    predicted = predicted_inl_pct(low, high, 0.30, 0.30 + figures["red_1ua_v"])
    assert math.isfinite(figures["inl_pct"]) and 0.5 < figures["inl_pct"] / predicted < 2

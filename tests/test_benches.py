import re
import subprocess
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
FIGURE = re.compile(r"^([A-Za-z][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")

# Stand-in cells of known capacitance: A is 1% above B, RED 1% below IR.
KNOWN = """
.subckt cap_array a b bot vss
ca a bot 1.01p
cb b bot 1p
.ends
.subckt cap_bank red ir out vss
cred red out 9.9p
cir ir out 10p
.ends
"""

# Stand-in array whose A plate spreads by 1% (one sigma) from copy to copy.
SPREAD = """
.option seed=7
.subckt cap_array a b bot vss
.param spread = agauss(0, 0.01, 1)
ca a bot {1p*(1 + spread)}
cb b bot 1p
.ends
"""

# Stand-in mirrors: the nfet copies 1% high, the pfet 1% low, each from a resistor diode with 0.1 V across it.
MIRRORS = """
.param vdd=1.8
.subckt mirror_nfet ref out vss
rdiode ref vss 1meg
gcopy out vss ref vss 4.04u
.ends
.subckt mirror_pfet ref out vdd
rdiode vdd ref 100k
gcopy vdd out vdd ref 39.6u
.ends
"""


def run_deck(tmp_path, deck, cells):
    lines = (BENCHES / deck).read_text().splitlines()
    path = tmp_path / deck
    path.write_text("\n".join([lines[0], cells] + lines[1:]) + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return done, figures


@pytest.mark.parametrize("deck, cells, expected", [
    ("cap_ratio.sp", KNOWN, {"cap_array_error_pct": 1.0, "cap_bank_error_pct": -1.0, "cap_array_a_pf": 1.01,
                             "cap_bank_ir_pf": 10.0}),
    ("mirror_ratio.sp", MIRRORS, {"mirror_n_error_pct": 1.0, "mirror_p_error_pct": -1.0, "mirror_n_ref_na": 100.0,
                                  "mirror_p_out_ua": 3.96}),
])
def test_bench_reads_the_sense_and_size_of_a_known_error(tmp_path, deck, cells, expected):
    _, figures = run_deck(tmp_path, deck, cells)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3), name


def test_ratio_bench_prints_nothing_without_its_cells(tmp_path):
    done, figures = run_deck(tmp_path, "cap_ratio.sp", KNOWN.split(".subckt cap_bank")[0])
    assert "cap_bank_error_pct" not in figures
    assert "error" in (done.stdout + done.stderr).lower()


def test_sigma_bench_finds_a_known_spread(tmp_path):
    _, figures = run_deck(tmp_path, "cap_sigma.sp", SPREAD)
    assert figures["cap_sigma_pct"] == pytest.approx(1.0, rel=0.2)
    assert abs(figures["cap_sigma_mean_pct"]) < 0.3
    assert figures["cap_sigma_hand_pct"] == pytest.approx(100 * 2 ** 0.5 * 0.0047 / (4 * 5.15 ** 2) ** 0.5)
    assert figures["cap_sigma_over_hand"] == pytest.approx(figures["cap_sigma_pct"] / figures["cap_sigma_hand_pct"],
                                                          rel=1e-4)


def test_sigma_bench_reads_no_spread_as_zero(tmp_path):
    _, figures = run_deck(tmp_path, "cap_sigma.sp", KNOWN.split(".subckt cap_bank")[0])
    assert figures["cap_sigma_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["cap_sigma_over_hand"] == pytest.approx(0.0, abs=1e-6)

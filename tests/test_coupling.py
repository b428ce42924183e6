import csv
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "design" / "review" / "coupling.py"
EXCERPT = Path(__file__).resolve().parent / "cases" / "ota_coupling_excerpt.spice"
spec = importlib.util.spec_from_file_location("coupling", SCRIPT)
coupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(coupling)

PORTS = ".subckt ota INM INP OUT EN ENB PARK PARKB N1 CZ NR S2 DA TAIL IBIAS VDD VSS"


def deck(folder, *lines, header=PORTS):
    path = folder / "ota.spice"
    path.write_text("\n".join(["* ota, extracted by Magic", header, *lines, ".ends ota"]) + "\n")
    return path


def fails(path, capsys, message, *options):
    assert coupling.main([str(path), *options]) == 1
    error = capsys.readouterr().err
    assert message in error
    return error


# SUMS
def test_pieces_of_a_net_and_both_node_orders_are_summed(tmp_path):
    path = deck(tmp_path,
                "Cw1 EN__label3xn0 cz__label2xt11 1e-15",
                "Cw2 cz__label2xt15 EN__label3xn1 2.5e-15",
                "Cw3 EN cz__label2xt3 0.25e-15",
                "Rw1 cz cz__label2xt3 12.5")
    netlist = coupling.read_netlist(path)
    assert coupling.matrix(netlist)["EN"]["CZ"] == pytest.approx(3.75)
    assert coupling.parts(netlist, "CZ") == [("EN", pytest.approx(3.75))]
    assert coupling.femtofarads(netlist, "cz", "en") == pytest.approx(3.75)


def test_nets_are_compared_without_case(tmp_path):
    path = deck(tmp_path,
                "Cw1 en__label3xn0 N1__label8xt35 1e-15",
                "Cw2 n1__LABEL8xn2 En 2e-15",
                "Cw3 n1 EN__label3xt5 4e-15")
    assert coupling.matrix(coupling.read_netlist(path))["EN"]["N1"] == pytest.approx(7.0)


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_the_worst_digital_net_is_found_in_any_order(tmp_path, order):
    lines = ["Cw1 OUT__label10xt1 EN__label3xn0 2e-15",
             "Cw2 PARK__label11xn0 OUT__label10xt2 1.5e-15",
             "Cw3 OUT__label10xt3 PARK__label11xn1 1.5e-15",
             "Cw4 parkb__label12xn2 OUT__label10xt4 2.9e-15"]
    cells = coupling.matrix(coupling.read_netlist(deck(tmp_path, *[lines[index] for index in order])))
    digital, value = coupling.worst(cells, "OUT")
    assert digital == "PARK" and value == pytest.approx(3.0)


def test_a_capacitor_within_one_net_is_kept_out(tmp_path, capsys):
    path = deck(tmp_path,
                "Cw1 OUT__label10xt1 out__label10xt2 5e-15",
                "Cw2 OUT__label10xt1 VSS 1e-15",
                "Cw3 EN__label3xn0 EN__label3xn1 2e-15")
    netlist = coupling.read_netlist(path)
    assert coupling.parts(netlist, "OUT") == [("VSS", pytest.approx(1.0))]
    assert sum(sum(row.values()) for row in coupling.matrix(netlist).values()) == 0
    assert netlist.same_net == [5e-15, 2e-15]

    output = tmp_path / "pairs.csv"
    assert coupling.main([str(path), "--csv", str(output)]) == 0
    assert "2 within one net" in capsys.readouterr().out
    with open(output, newline="") as stream:
        assert list(csv.reader(stream)) == [["net_a", "net_b", "fF"], ["OUT", "VSS", "1"]]


@pytest.mark.parametrize("swing, charge", [([], "4.50"), (["--swing", "3.3"], "8.25")])
def test_charge_at_an_edge_against_a_hand_figure(tmp_path, capsys, swing, charge):
    path = deck(tmp_path, "Cw1 EN__label3xn0 cz__label2xt11 2.5e-15")
    assert coupling.main([str(path), *swing]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["CZ", "EN", "2.50", charge] in rows


@pytest.mark.parametrize("value", ["2.5f", "2.5F", "0.0025p", "2500a", "2.5e-15"])
def test_spice_scale_factors_are_read(tmp_path, value):
    path = deck(tmp_path, f"Cw1 EN__label3xn0 cz__label2xt11 {value}")
    assert coupling.matrix(coupling.read_netlist(path))["EN"]["CZ"] == pytest.approx(2.5)


def test_a_continuation_line_is_part_of_its_capacitor(tmp_path):
    path = deck(tmp_path, "Cw1 EN__label3xn0 cz__label2xt11", "+ 2.5e-15")
    assert coupling.matrix(coupling.read_netlist(path))["EN"]["CZ"] == pytest.approx(2.5)


# FAILURES
@pytest.mark.parametrize("line, message", [
    ("Cw1 EN__label3xn0 cz__label2xt11", "3 fields"),
    ("Cw1 EN__label3xn0 cz__label2xt11 1e-15 m=2", "5 fields"),
    ("Cw1 EN__label3xn0 cz__label2xt11 abc", "'abc'"),
    ("Cw1 EN__label3xn0 cz__label2xt11 -1e-15", "'-1e-15'"),
    ("Cw1 EN__label3xn0 cz__label2xt11 0", "'0'"),
    ("Cw1 EN__label3xn0 cz__label2xt11 1e999", "'1e999'"),
    ("Cw1 EN__label3xn0 cz__label2xt11 nan", "'nan'"),
    ("Cw1 EN__label3xn0 cz__label2xt11 1e-15F", "'1e-15F'"),
    ("Cw1 EN__label3xn0 cz__label2xt11 1.2x", "'1.2x'"),
    ("Cw1 __label3xn0 cz__label2xt11 1e-15", "without a net name"),
])
def test_a_garbled_capacitor_fails(tmp_path, capsys, line, message):
    path = deck(tmp_path, "Cw0 OUT VSS 1e-15", line)
    error = fails(path, capsys, message)
    assert "ota.spice:4:" in error


@pytest.mark.parametrize("lines, message", [
    (["Cw1 EN__label3xn0 cz__label2xt11 1e-15", "+ 2e-15"], "5 fields"),
    (["Cw1 EN__label3xn0 cz__label2xt11", "* value below", "+ 2e-15"], "continuation line with no element"),
    (["Cw1 EN__label3xn0 cz__label2xt11", "", "+ 2e-15"], "continuation line with no element"),
])
def test_a_continuation_that_does_not_make_a_capacitor_fails(tmp_path, capsys, lines, message):
    fails(deck(tmp_path, *lines), capsys, message)


@pytest.mark.parametrize("name", ["none.spice", ""])
def test_a_missing_or_unreadable_file_fails(tmp_path, capsys, name):
    fails(tmp_path / name, capsys, "cannot read")


def test_a_netlist_without_a_needed_net_fails(tmp_path, capsys):
    path = deck(tmp_path, "Cw1 EN__label3xn0 cz__label2xt11 1e-15", header=PORTS.replace(" TAIL", ""))
    fails(path, capsys, "no node of TAIL")


def test_a_netlist_without_capacitors_fails(tmp_path, capsys):
    fails(deck(tmp_path, "Rw1 cz cz__label2xt3 12.5"), capsys, "no capacitors")


def test_a_netlist_with_only_capacitors_within_nets_fails(tmp_path, capsys):
    fails(deck(tmp_path, "Cw1 OUT__label10xt1 OUT__label10xt2 5e-15"), capsys, "none between two nets")


def test_a_netlist_without_subcircuit_fails(tmp_path, capsys):
    path = deck(tmp_path, "Cw1 EN__label3xn0 cz__label2xt11 1e-15", header="* no subcircuit line")
    fails(path, capsys, "no .subckt")


def test_two_subcircuits_fail(tmp_path, capsys):
    path = deck(tmp_path, "Cw1 EN__label3xn0 cz__label2xt11 1e-15", ".ends ota", ".subckt other A B")
    fails(path, capsys, "2 subcircuits")


@pytest.mark.parametrize("swing", ["0", "-1.8", "nan"])
def test_a_swing_that_is_not_positive_fails(tmp_path, capsys, swing):
    fails(deck(tmp_path, "Cw1 EN__label3xn0 cz__label2xt11 1e-15"), capsys, "swing", "--swing", swing)


# EXCERPT OF THE EXTRACTED OTA
def test_the_script_on_an_excerpt_of_the_extracted_ota(tmp_path):
    output = tmp_path / "pairs.csv"
    run = subprocess.run([sys.executable, str(SCRIPT), str(EXCERPT), "--csv", str(output)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    rows = [line.split() for line in run.stdout.splitlines()]

    # 4 x 2.8705 fF from EN and 2 x 2.59345 fF from PARK onto CZ
    assert ["CZ", "EN", "11.48", "20.67"] in rows
    assert ["OUT", "PARK", "13.12", "23.61"] in rows
    assert ["NR", "PARKB", "3.36", "6.06"] in rows
    assert ["DA", "none", "0.00", "0.00"] in rows
    assert ["CZ", "16.67", "EN", "11.48,", "PARK", "5.19"] in rows
    assert "OUT to VSS: 296.54 fF" in run.stdout

    with open(output, newline="") as stream:
        pairs = {(row["net_a"], row["net_b"]): float(row["fF"]) for row in csv.DictReader(stream)}
    assert pairs[("CZ", "EN")] == pytest.approx(4 * 2.8705)
    assert pairs[("OUT", "VSS")] == pytest.approx(4 * 74.135)
    assert pairs[("ENB", "NR")] == pytest.approx(2 * 0.647815)
    assert len(pairs) == 8


# FRONT END
FRONTEND = coupling.BLOCKS["frontend"]
FRONTEND_PORTS = (".subckt frontend VDD VSS IN OUT VREF IBIAS EN RST SEL PARK RT IT " +
                  " ".join(net for net in FRONTEND.digital if net not in ("EN", "RST", "SEL", "PARK")))


def frontend_deck(folder, *lines, header=FRONTEND_PORTS):
    path = folder / "frontend.spice"
    path.write_text("\n".join(["* frontend, extracted by Magic", header, *lines, ".ends frontend"]) + "\n")
    return path


@pytest.mark.parametrize("swing, step", [([], "0.450"), (["--swing", "1.62"], "0.405")])
def test_front_end_step_on_out_against_a_hand_figure(tmp_path, capsys, swing, step):
    # 1.5 fF onto IN and 1 fF onto IT from SR: 2.5 fF x 1.8 V / 10 pF = 0.45 mV
    path = frontend_deck(tmp_path, "Cw1 sr IN 1.5e-15", "Cw2 IT sr 1e-15", "Cw3 OUT VSS 3e-13")
    assert coupling.main([str(path), "--block", "frontend", *swing]) == 0
    rows = [line.split() for line in capsys.readouterr().out.splitlines()]
    assert ["SR", "1.50", "0.00", "1.00", "2.50", step] in rows
    assert coupling.step_mv(2.5, 1.8, 10e-12) == pytest.approx(0.45)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_front_end_worst_net_onto_a_top_plate_in_any_order(tmp_path, order):
    lines = ["Cw1 RT si 0.5e-15", "Cw2 parksw RT 0.7e-15", "Cw3 rt SR 0.6e-15"]
    netlist = coupling.read_netlist(frontend_deck(tmp_path, *[lines[index] for index in order]), FRONTEND)
    assert coupling.worst(coupling.matrix(netlist, FRONTEND), "RT") == ("PARKSW", pytest.approx(0.7))


def test_front_end_without_a_top_plate_net_fails(tmp_path, capsys):
    path = frontend_deck(tmp_path, "Cw1 sr IN 1e-15", header=FRONTEND_PORTS.replace(" IT ", " "))
    fails(path, capsys, "no node of IT", "--block", "frontend")


def test_an_ota_netlist_read_as_a_front_end_fails(capsys):
    fails(EXCERPT, capsys, "no node of", "--block", "frontend")

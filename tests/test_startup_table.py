import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "design" / "review" / "startup_table.py"
spec = importlib.util.spec_from_file_location("startup_table", SCRIPT)
table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(table)


def nominal_file(folder, netlist, crossing, text="startup_us = 1.2345\nreset_level_v = 0.2993\n"):
    path = folder / f"{netlist}_nominal" / "spec" / "startup" / crossing / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return path


def values_file(folder, netlist, crossing, values, extra="", nominal=True):
    if nominal:
        nominal_file(folder, netlist, crossing)
    path = folder / netlist / crossing / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"startup_samples,{crossing} sample {index},{value},us,schematic" for index, value in enumerate(values, 1)]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


# SUMMARY
def test_a_sample_just_past_the_row_is_counted_and_one_on_it_is_not(tmp_path):
    values_file(tmp_path, "schematic", "ss_m40_1v62_high", [1.5, 2.0, 2.0001])
    (row,) = table.collect(tmp_path, 3)
    assert row["over_2us"] == 1
    assert row["worst_us"] == 2.0001 and row["worst_sample"] == 3


@pytest.mark.parametrize("values, sample", [([1.2, 1.9, 1.4], 2), ([1.9, 1.2, 1.4], 1), ([1.4, 1.2, 1.9], 3)])
def test_the_worst_sample_is_found_in_any_order(tmp_path, values, sample):
    values_file(tmp_path, "extracted", "ff_85_1v62_high", values)
    (row,) = table.collect(tmp_path, 3)
    assert row["worst_us"] == 1.9 and row["worst_sample"] == sample


def test_mean_and_sigma_against_a_hand_figure(tmp_path):
    values_file(tmp_path, "schematic", "tt_85_1v62_low", [1.0, 1.2, 1.4])
    (row,) = table.collect(tmp_path, 3)
    assert row["mean_us"] == pytest.approx(1.2)
    assert row["sigma_us"] == pytest.approx(0.2)
    assert row["mean_3sigma_us"] == pytest.approx(1.8)


@pytest.mark.parametrize("order", [("a_low", "b_high"), ("b_high", "a_low")])
def test_the_worst_crossing_is_picked_in_either_order(tmp_path, order):
    spreads = {"a_low": [1.0, 1.1, 1.2], "b_high": [1.3, 1.3, 1.9]}
    for crossing in order:
        values_file(tmp_path, "schematic", crossing, spreads[crossing])
    assert table.worst_crossing(table.collect(tmp_path, 3), "schematic")["crossing"] == "b_high"


def test_the_table_is_written_with_its_origin(tmp_path):
    values_file(tmp_path, "schematic", "ss_85_1v62_high", [1.4, 1.5])
    out = tmp_path / "startup.csv"
    assert table.main([str(tmp_path), "--samples", "2", "--commit", "abc1234", "--out", str(out)]) == 0
    text = out.read_text()
    assert "at abc1234" in text.splitlines()[0]
    assert "schematic,ss_85_1v62_high,1.2345,2,1.4500" in text


def test_a_sample_over_the_row_fails_the_study(tmp_path):
    values_file(tmp_path, "schematic", "ss_m40_1v62_high", [1.4, 2.1])
    out = tmp_path / "startup.csv"
    assert table.main([str(tmp_path), "--samples", "2", "--commit", "abc1234", "--out", str(out)]) == 1
    assert out.exists()


def test_a_crossing_run_without_samples_keeps_its_nominal_figure(tmp_path):
    values_file(tmp_path, "extracted", "ss_85_1v62_high", [1.4, 1.5])
    nominal_file(tmp_path, "extracted", "tt_85_1v98_low")
    rows = table.collect(tmp_path, 2)
    assert [row["crossing"] for row in rows] == ["ss_85_1v62_high", "tt_85_1v98_low"]
    assert rows[1]["nominal_us"] == 1.2345 and rows[1]["samples"] == ""
    assert table.worst_crossing(rows, "extracted")["crossing"] == "ss_85_1v62_high"


# BAD INPUT
def test_no_run_folder_fails(tmp_path):
    with pytest.raises(table.TableError, match="no nominal runs"):
        table.collect(tmp_path, 40)


def test_samples_without_a_nominal_run_fail(tmp_path):
    values_file(tmp_path, "schematic", "ss_m40_1v62_high", [1.4, 1.5], nominal=False)
    nominal_file(tmp_path, "schematic", "tt_85_1v98_low")
    with pytest.raises(table.TableError, match="no nominal run"):
        table.collect(tmp_path, 2)


@pytest.mark.parametrize("text", ["", "startup_us = fast\n", "startup_us = 1.2\nstartup_us = 1.3\n",
                                  "OUT has not settled\n"])
def test_a_garbled_nominal_log_fails(tmp_path, text):
    nominal_file(tmp_path, "schematic", "ss_m40_1v62_high", text)
    with pytest.raises(table.TableError):
        table.collect(tmp_path, 2)


def test_a_missing_sample_fails(tmp_path):
    values_file(tmp_path, "schematic", "ss_m40_1v62_high", [1.4] * 39)
    with pytest.raises(table.TableError, match="39 samples"):
        table.collect(tmp_path, 40)


def test_a_sample_given_twice_fails(tmp_path):
    values_file(tmp_path, "schematic", "ss_m40_1v62_high", [1.4, 1.5],
                extra="startup_samples,ss_m40_1v62_high sample 2,1.6,us,schematic\n")
    with pytest.raises(table.TableError, match="twice"):
        table.collect(tmp_path, 2)


@pytest.mark.parametrize("line", ["startup_samples,ss_m40_1v62_high,1.6,us,schematic",
                                  "startup_samples,ss_m40_1v62_high sample 3,fast,us,schematic",
                                  "startup_samples,ss_m40_1v62_high sample 3,nan,us,schematic"])
def test_a_garbled_line_fails(tmp_path, line):
    values_file(tmp_path, "schematic", "ss_m40_1v62_high", [1.4, 1.5], extra=line + "\n")
    with pytest.raises(table.TableError):
        table.collect(tmp_path, 3)


def test_an_unreadable_file_fails(tmp_path):
    path = values_file(tmp_path, "schematic", "ss_m40_1v62_high", [1.4, 1.5])
    path.write_bytes(b"\xff\xfe\x00garbage")
    with pytest.raises(table.TableError):
        table.collect(tmp_path, 2)


def test_the_header_names_the_netlists_and_the_run_folder(tmp_path):
    values_file(tmp_path, "extracted", "ss_m40_1v62_high", [1.5, 1.6])
    out = tmp_path / "table.csv"
    assert table.main([str(tmp_path), "--samples", "2", "--commit", "abc1234", "--out", str(out)]) == 0
    header = out.read_text().splitlines()[:2]
    assert f"in {tmp_path} at abc1234" in header[0]
    assert "with the OTA's rc-extracted netlist, and once" in header[1] and "schematic" not in header[1]

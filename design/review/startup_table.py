import argparse
import csv
import math
import statistics
import sys
from pathlib import Path

ROW = "startup_samples"
LIMIT_US = 2.0              # the startup row
AIM_US = 1.7                # mean plus 3 sigma aimed for at the worst crossing
NETLISTS = ("schematic", "extracted")
COLUMNS = ("netlist", "crossing", "nominal_us", "samples", "mean_us", "sigma_us", "mean_3sigma_us", "worst_us",
           "worst_sample", "over_2us")
FIGURE = "startup_us = "


class TableError(Exception):
    pass


def read_values(path, samples):
    """Start-up of every sample of one crossing from signoff's values.csv, in sample order."""
    try:
        with open(path, newline="") as stream:
            rows = list(csv.DictReader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    found = {}
    for number, row in enumerate(rows, 2):
        if row.get("row") != ROW:
            continue
        where = (row.get("where") or "").split(" sample ")
        try:
            sample = int(where[1])
            value = float(row["value"])
        except (IndexError, KeyError, TypeError, ValueError):
            raise TableError(f"{path}:{number}: not a sample of {ROW}: {row}") from None
        if not math.isfinite(value) or value <= 0:
            raise TableError(f"{path}:{number}: start-up of sample {sample} is {value!r}")
        if sample in found:
            raise TableError(f"{path}:{number}: sample {sample} twice")
        found[sample] = value
    if sorted(found) != list(range(1, samples + 1)):
        missing = sorted(set(range(1, samples + 1)) - set(found))
        raise TableError(f"{path}: {len(found)} samples of {ROW}, expected {samples} (missing {missing[:5]})")
    return [found[sample] for sample in sorted(found)]


def summary(netlist, crossing, values):
    if len(values) < 2:
        raise TableError(f"{netlist} {crossing}: {len(values)} samples, a sigma needs two")
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    worst = max(range(len(values)), key=values.__getitem__)
    return {"netlist": netlist, "crossing": crossing, "samples": len(values), "mean_us": mean, "sigma_us": sigma,
            "mean_3sigma_us": mean + 3 * sigma, "worst_us": values[worst], "worst_sample": worst + 1,
            "over_2us": sum(value > LIMIT_US for value in values)}


def read_nominal(path):
    """startup_us of one run without mismatch, from the post script's log."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: cannot read ({error})") from None
    found = [line[len(FIGURE):] for line in lines if line.startswith(FIGURE)]
    if len(found) != 1:
        raise TableError(f"{path}: {len(found)} lines of startup_us, expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise TableError(f"{path}: startup_us is {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise TableError(f"{path}: startup_us is {value!r}")
    return value


def collect(folder, samples):
    """One row per netlist and crossing: the nominal run, and the samples where they were run.

    Nominal runs lie in folder/NETLIST_nominal/spec/startup/CROSSING/post.log, samples in
    folder/NETLIST/CROSSING/spec/values.csv.
    """
    table = []
    for netlist in NETLISTS:
        nominal = {path.parent.name: read_nominal(path)
                   for path in sorted(Path(folder, f"{netlist}_nominal", "spec", "startup").glob("*/post.log"))}
        sampled = {path.parent.parent.name: read_values(path, samples)
                   for path in sorted(Path(folder, netlist).glob("*/spec/values.csv"))}
        unmatched = sorted(set(sampled) - set(nominal))
        if unmatched:
            raise TableError(f"{netlist} {unmatched[0]}: samples but no nominal run")
        for crossing in sorted(nominal, key=lambda name: (name not in sampled, name)):
            row = dict.fromkeys(COLUMNS, "")
            if crossing in sampled:
                row.update(summary(netlist, crossing, sampled[crossing]))
            row.update({"netlist": netlist, "crossing": crossing, "nominal_us": nominal[crossing]})
            table.append(row)
    if not table:
        raise TableError(f"{folder}: no nominal runs under {' or '.join(NETLISTS)}")
    return table


def worst_crossing(table, netlist):
    """The row of one netlist with the largest mean plus 3 sigma."""
    rows = [row for row in table if row["netlist"] == netlist and row["samples"]]
    if not rows:
        raise TableError(f"no {netlist} crossings with samples")
    return max(rows, key=lambda row: row["mean_3sigma_us"])


def write(table, path, commit, samples, folder="build/review/startup"):
    netlists = " and ".join(dict.fromkeys({"schematic": "on the schematic",
                                           "extracted": "with the OTA's rc-extracted netlist"}[row["netlist"]]
                                          for row in table))
    lines = [f"# Generated by design/review/startup_table.py from the signoff sim runs of design/review/startup.toml "
             f"in {folder} at {commit}, do not edit.",
             f"# Start-up of the startup bench in each of {samples} fixed-seed mismatch samples, {netlists}, and once "
             f"without mismatch (nominal_us). Times in us; over_2us counts samples past the startup row. Crossings "
             f"with no samples were cut, with the reasons in the design review notes."]
    with open(path, "w", newline="") as stream:
        stream.write("\n".join(lines) + "\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in table:
            writer.writerow([f"{row[key]:.4f}" if isinstance(row[key], float) else row[key] for key in COLUMNS])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Start-up over the crossings from the study's signoff runs.")
    parser.add_argument("folder", help="folder with schematic/CROSSING and extracted/CROSSING run folders")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--commit", required=True, help="the commit the study ran on")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        table = collect(args.folder, args.samples)
        write(table, args.out, args.commit, args.samples, args.folder)
        for netlist in NETLISTS:
            if any(row["netlist"] == netlist and row["samples"] for row in table):
                row = worst_crossing(table, netlist)
                print(f"worst {netlist}: {row['crossing']}, mean plus 3 sigma {row['mean_3sigma_us']:.3f} us, "
                      f"worst sample {row['worst_us']:.3f} us")
    except TableError as error:
        print(f"startup_table: {error}", file=sys.stderr)
        return 1
    over = sum(row["over_2us"] or 0 for row in table)
    print(f"samples over {LIMIT_US:g} us: {over}")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main())

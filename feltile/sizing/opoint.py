import argparse
import csv
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from feltile import tech

RAW = "out.raw"
DECK = "deck.sp"
MAX_WORKERS = 2

# OPERATING REGION
WEAK_GM_ID = 20.0       # 1/V, weak inversion at or above
STRONG_GM_ID = 10.0     # 1/V, strong inversion below

# TABLE OF THE CLI
TABLE_LENGTHS = (0.5, 1.0, 2.0)
TABLE_EXTRA_LENGTHS = {"pfet_01v8_lvt": (0.35,)}
TABLE_WIDTH = 5.0
TABLE_VDS = 0.6
TABLE_POINTS = 91
DENSITIES = {"weak": 50e-9, "moderate": 500e-9, "strong": 5e-6}     # id/(W/L) in A
OP_ITEMS = ("id", "gm", "gds", "vdsat", "vth", "vgs", "vds")
TABLE_ITEMS = ("id", "gm", "gds", "vdsat", "vgs")

# Lines of the ngspice log that void a run. A floating node gives a singular
# matrix, after which ngspice still prints a transient-op answer.
LOG_FAULTS = re.compile(r"^\s*(error|fatal)|singular matrix|iteration limit|aborted|timestep too small|"
                        r"warning from checkvalid|no such", re.IGNORECASE)


class OpointError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = {corner.name: corner for corner in (
    Corner("tt", "tt", 1.8, 27, "nom", "nom"),
    Corner("ss_hot", "ss", 1.62, 85, "low", "low"),
    Corner("ff_cold", "ff", 1.98, -40, "high", "high"),
    Corner("ss_cold", "ss", 1.62, -40, "low", "low"),
    Corner("tt_low", "tt", 1.62, 27, "low", "low"),
    Corner("ss_hot_high", "ss", 1.62, 85, "high", "high"),
    Corner("ff_hot_low", "ff", 1.62, 85, "high", "high"),
    Corner("ff_hot", "ff", 1.98, 85, "high", "high"),
)}
SIGNOFF = ("tt", "ss_hot", "ff_cold")

# The rescap files of the kit name the nominal level "typical".
RESCAP_LEVEL = {"nom": "typical", "low": "low", "high": "high"}
MODEL_FILES = ("models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")


def corner_of(corner):
    if isinstance(corner, Corner):
        return corner
    if corner not in CORNERS:
        raise OpointError(f"unknown corner {corner!r}; known corners are {', '.join(CORNERS)}")
    return CORNERS[corner]


def kit_folder():
    try:
        root = tech.pdk_root()
    except RuntimeError as error:
        raise OpointError(str(error)) from None
    folder = root / "libs.tech" / "combined"
    if not folder.is_dir():
        raise OpointError(f"no combined models under {root} (looked for {folder})")
    return folder


def model_files(corner):
    corner = corner_of(corner)
    if corner.res not in RESCAP_LEVEL or corner.cap not in RESCAP_LEVEL:
        raise OpointError(f"corner {corner.name}: resistance and capacitance levels must be one of "
                          f"{', '.join(RESCAP_LEVEL)}, not {corner.res!r} and {corner.cap!r}")
    folder = kit_folder()
    rescap = f"rescap/res_{RESCAP_LEVEL[corner.res]}__cap_{RESCAP_LEVEL[corner.cap]}"
    names = [f"continuous/parameters_fet_{corner.process}.spice",
             f"continuous/parameters_res_{corner.res}.spice",
             f"continuous/parameters_cap_{corner.cap}.spice"]
    names += [f"continuous/{name}.spice" for name in MODEL_FILES]
    names += [f"corners/{corner.process}.spice", f"corners/{corner.process}/specialized_cells.spice",
              f"{rescap}.spice", f"{rescap}__lin.spice"]
    paths = [folder / name for name in names]
    for path in paths:
        if not path.is_file():
            raise OpointError(f"corner {corner.name}: the kit has no {path}")
    return paths


def header(corner, seed=1):
    """Model include lines, temperature and supply of a corner, without mismatch."""
    corner = corner_of(corner)
    lines = [f"* corner {corner.name}: {corner.process}, {corner.vdd} V, {corner.temp} C, "
             f"resistance {corner.res}, capacitance {corner.cap}",
             ".param MC_MM_SWITCH=0",
             ".param MC_PR_SWITCH=0",
             ".param corner_factor=1",
             ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f'.include "{path}"' for path in model_files(corner)]
    lines += [f".option seed={seed}", f".temp {corner.temp}", f".param vdd={corner.vdd}"]
    return "\n".join(lines) + "\n"


# RAW FILES

def raw_header(path, data):
    """Header fields, variable names and data offset of a single-plot raw file."""
    for marker in (b"Binary:\n", b"Values:\n"):
        start = data.find(marker)
        if start >= 0:
            break
    else:
        raise OpointError(f"{path}: truncated raw file, no data section after the header")
    fields = {}
    variables = []
    lines = data[:start].decode("latin-1").splitlines()
    in_variables = False
    for line in lines:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                variables.append(parts[1])
                continue
            in_variables = False
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            in_variables = True
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise OpointError(f"{path}: garbled raw header, no variable or point count") from None
    if len(variables) != count:
        raise OpointError(f"{path}: garbled raw header, {len(variables)} of {count} variables listed")
    # ngspice writes the plot's scale first, so a written scale vector appears twice.
    twice = sorted({name for name in variables if variables.count(name) > 1})
    if twice:
        raise OpointError(f"{path}: {', '.join(twice)} written twice; the plot's scale is written without asking")
    return fields, variables, points, start + len(marker), marker == b"Binary:\n"


def read_raw(path, names=None):
    """Vectors of an ngspice raw file by name (all when names is None), each checked finite."""
    path = Path(path)
    if not path.is_file():
        raise OpointError(f"{path}: no raw file")
    data = path.read_bytes()
    if not data:
        raise OpointError(f"{path}: empty raw file")
    fields, variables, points, offset, binary = raw_header(path, data)
    if points < 1:
        raise OpointError(f"{path}: raw file holds no points")
    if binary:
        width = 16 if "complex" in fields.get("Flags", "") else 8
        expected = offset + points * len(variables) * width
        if len(data) < expected:
            raise OpointError(f"{path}: truncated raw file, {len(data) - offset} of "
                              f"{expected - offset} data bytes")
        if len(data) > expected:
            raise OpointError(f"{path}: {len(data) - expected} bytes after the data of one plot")
    try:
        raw = RawRead(path, verbose=False)
        stored = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise OpointError(f"{path}: unreadable raw file ({error})") from None
    wanted = list(stored.values()) if names is None else list(names)
    result = {}
    for name in wanted:
        # ngspice wraps a written vector in v() or i() by its type.
        found = [stored[form] for form in (name.lower(), f"v({name.lower()})", f"i({name.lower()})")
                 if form in stored]
        if not found:
            raise OpointError(f"{path}: no vector {name}")
        try:
            wave = np.asarray(raw.get_trace(found[0]).get_wave())
        except Exception as error:
            raise OpointError(f"{path}: unreadable vector {name} ({error})") from None
        if wave.size != points:
            raise OpointError(f"{path}: vector {name} has {wave.size} of {points} points")
        if np.iscomplexobj(wave):
            bad = ~np.isfinite(wave.real) | ~np.isfinite(wave.imag)
        else:
            bad = ~np.isfinite(wave)
        if bad.any():
            raise OpointError(f"{path}: vector {name} is not finite at point {int(np.argmax(bad))}")
        result[name] = wave
    return result


# RUNS

def run(deck, folder, names=None):
    """Run a deck that writes RAW in its own folder and return its vectors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / DECK
    raw_path = folder / RAW
    if raw_path.exists():
        raw_path.unlink()
    deck_path.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "-n", "-D", "num_threads=1", DECK], cwd=folder, env=env,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise OpointError(f"{deck_path}: ngspice is not on PATH") from None
    log = done.stdout + done.stderr
    (folder / "log.txt").write_text(log)
    faults = [line.strip() for line in log.splitlines() if LOG_FAULTS.search(line)]
    if done.returncode != 0:
        reason = faults[0] if faults else "no message"
        raise OpointError(f"{deck_path}: ngspice exited with {done.returncode} ({reason})")
    if faults:
        raise OpointError(f"{deck_path}: ngspice reported {faults[0]}")
    return read_raw(raw_path, names)


def run_many(jobs, base, workers=MAX_WORKERS, names=None):
    """Run (name, deck) jobs, each in base/name, at most workers at once; results in the jobs' order."""
    if not 1 <= workers <= MAX_WORKERS:
        raise ValueError(f"workers must be 1 to {MAX_WORKERS}, not {workers!r}")
    jobs = list(jobs)
    folders = [name for name, _ in jobs]
    if len(set(folders)) != len(folders):
        raise ValueError("job names must be unique, because each names its run folder")
    base = Path(base)

    def one(job):
        name, deck = job
        try:
            return run(deck, base / name, names), None
        except OpointError as error:
            return None, error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        outcomes = list(pool.map(one, jobs))
    failed = [error for _, error in outcomes if error is not None]
    if failed:
        raise OpointError(f"{len(failed)} of {len(jobs)} runs failed, first: {failed[0]}")
    return [data for data, _ in outcomes]


# NETLISTS

def cards(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def instance_model(card):
    tokens = [token for token in card.split() if "=" not in token and token.lower() != "params:"]
    return tokens[-1].lower()


def scopes(text):
    top, subckts, stack = [], {}, []
    for card in cards(text):
        word = card.split()[0].lower()
        if word == ".subckt":
            stack.append(card.split()[1].lower())
            subckts[stack[-1]] = []
        elif word == ".ends":
            if stack:
                stack.pop()
        elif stack:
            subckts[stack[-1]].append(card)
        else:
            top.append(card)
    return top, subckts


def device_path(text, instance):
    """ngspice's name of a kit MOS given by its hierarchical instance name (xota.xtail)."""
    top, subckts = scopes(text)
    parts = instance.lower().split(".")
    scope = top
    for depth, part in enumerate(parts):
        found = [card for card in scope if card.split()[0].lower() == part]
        if not found:
            raise OpointError(f"no device {instance}: {part} is not in the netlist")
        model = instance_model(found[0])
        if depth < len(parts) - 1:
            if model not in subckts:
                raise OpointError(f"no device {instance}: {part} is not a subcircuit instance")
            scope = subckts[model]
        elif not (model.startswith(tech.KIT_PREFIX) and "fet" in model):
            raise OpointError(f"{instance} is a {model}, not a kit MOS")
    return f"m.{'.'.join(parts)}.m{model}"


def region(point):
    ratio = abs(point["gm"] / point["id"])
    if abs(point["vds"]) < abs(point["vdsat"]):
        return "triode"
    if ratio >= WEAK_GM_ID:
        return "weak"
    if ratio < STRONG_GM_ID:
        return "strong"
    return "moderate"


def device_op(netlist_text, instances, corner, folder, extra=""):
    """Operating point of named kit MOS instances. pfet figures come mirrored, as ngspice gives them."""
    corner = corner_of(corner)
    paths = [device_path(netlist_text + "\n" + extra, instance) for instance in instances]
    lets, vectors = [], []
    for index, path in enumerate(paths):
        for item in OP_ITEMS:
            lets.append(f"let d{index}_{item} = @{path}[{item}]")
            vectors.append(f"d{index}_{item}")
    deck = "\n".join([f"device operating points at {corner.name}", header(corner), netlist_text, extra,
                      ".control", "set num_threads=1", "op", *lets, f"write {RAW} {' '.join(vectors)}",
                      ".endc", ".end", ""])
    data = run(deck, folder, vectors)
    result = {}
    for index, instance in enumerate(instances):
        point = {item: float(data[f"d{index}_{item}"][0]) for item in OP_ITEMS}
        if point["id"] == 0:
            raise OpointError(f"{Path(folder) / DECK}: {instance} carries no current, so gm/id is undefined")
        point["region"] = region(point)
        result[instance] = point
    return result


# DRAIN NOISE

def drain_noise_deck(flavour, corner, w, l, mult, current, vds=0.5, frequency=1e5):
    """Drain-current noise of a device at a current, read through a 0 V source as a voltage.

    A diode copy sets the gate, and 1 F on its gate keeps the copy's own noise out of the result.
    """
    corner = corner_of(corner)
    spec = tech.flavour(flavour)
    model = tech.KIT_PREFIX + flavour
    size = f"W={w} L={l} mult={mult} m={mult}"
    if spec["polarity"] == "n":
        circuit = [f"iref vdd g1 {current:.6g}", f"xcopy g1 g1 0 0 {model} {size}", f"vdrain d 0 {vds}",
                   f"vprobe d dd 0", f"xdut dd g 0 0 {model} {size}"]
    else:
        circuit = [f"iref g1 0 {current:.6g}", f"xcopy g1 g1 s s {model} {size}", "vsource s 0 {vdd}",
                   f"vdrain s d {vds}", f"vprobe dd d 0", f"xdut dd g s s {model} {size}"]
    circuit += ["vdd vdd 0 {vdd}", "cgate g1 0 1", "egate g 0 g1 0 1", "vin in 0 0 ac 1", "hprobe o 0 vprobe 1"]
    device = f"@m.xdut.m{model}"
    return "\n".join([f"drain noise of {flavour} {size} at {corner.name}", header(corner), *circuit,
                      ".control", "set num_threads=1", "op", f"let id = {device}[id]", f"let gm = {device}[gm]",
                      f"noise v(o) vin lin 1 {frequency:g} {frequency:g}", "let density = onoise_spectrum^2",
                      f"write {RAW} density", "setplot op1", f"write op_{RAW} id gm", ".endc", ".end", ""])


def drain_noise(flavour, corner, w, l, mult, current, folder):
    """Drain-current density over 2 q Id (kappa) and gm of a device at a current."""
    deck = drain_noise_deck(flavour, corner, w, l, mult, current)
    density = float(run(deck, folder, ["density"])["density"][0])
    point = read_raw(Path(folder) / f"op_{RAW}", ["id", "gm"])
    drain = abs(float(point["id"][0]))
    if not (drain > 0 and math.isclose(drain, current, rel_tol=0.1)):
        raise OpointError(f"{Path(folder) / DECK}: the device carries {drain:.4g} A, not {current:.4g} A")
    return {"kappa": density / (2 * 1.602176634e-19 * drain), "gm": abs(float(point["gm"][0])), "id": drain}


# GM/ID

def gm_id_deck(flavour, corner, l, w, vds, points):
    corner = corner_of(corner)
    spec = tech.flavour(flavour)
    if l < spec["l_min"] or w < spec["w_min"]:
        raise ValueError(f"{flavour} needs W of {spec['w_min']} um and L of {spec['l_min']} um or more, "
                         f"not {w} and {l}")
    if points < 3:
        raise ValueError(f"a sweep needs 3 points or more, not {points}")
    model = tech.KIT_PREFIX + flavour
    device = f"@m.xdut.m{model}"
    step = corner.vdd / (points - 1)
    if spec["polarity"] == "n":
        circuit = [f"xdut d g 0 0 {model} W={w} L={l}", "vgate g 0 0", f"vdrain d 0 {vds}"]
    else:
        circuit = [f"xdut d g s s {model} W={w} L={l}", "vsource s 0 {vdd}", "vgate s g 0", f"vdrain s d {vds}"]
    items = TABLE_ITEMS
    saves = " ".join(f"{device}[{item}]" for item in items)
    lets = [f"let {item} = {device}[{item}]" for item in items]
    return "\n".join([f"gm/id sweep of {flavour} W={w} L={l} at {corner.name}", header(corner), *circuit,
                      ".control", "set num_threads=1", f"save {saves}",
                      f"dc vgate 0 {corner.vdd:.6g} {step:.6g}", *lets,
                      f"write {RAW} {' '.join(items)}", ".endc", ".end", ""]), items


def table_from(data, w, l, where):
    table = {item: np.abs(np.asarray(data[item], dtype=float)) for item in TABLE_ITEMS}
    if not (table["id"] > 0).all():
        raise OpointError(f"{where}: the swept device carries no current at some points")
    table["w"], table["l"] = w, l
    table["density"] = table["id"] / (w / l)
    return table


def gm_id_table(flavour, corner, l, w, vds, points, folder="build/sizing/gm_id"):
    """Vgs sweep of one device (pfets mirrored): id, gm, gds and vdsat per point."""
    deck, items = gm_id_deck(flavour, corner, l, w, vds, points)
    return table_from(run(deck, folder, items), w, l, Path(folder) / DECK)


def at_density(table, density):
    """gm/id, vdsat and gds/id at id/(W/L) of density, interpolated in log current."""
    current = np.log(table["density"])
    if not np.all(np.diff(current) > 0):
        raise OpointError("the sweep's current does not rise with the gate drive at every point")
    target = math.log(density)
    if not current[0] <= target <= current[-1]:
        low, high = table["density"][0], table["density"][-1]
        raise OpointError(f"density {density:.3g} A is outside the sweep ({low:.3g} A to {high:.3g} A)")

    def value(array):
        return float(np.interp(target, current, array))

    return {"gm_id": value(table["gm"] / table["id"]), "vdsat": value(table["vdsat"]),
            "gds_id": value(table["gds"] / table["id"]), "vgs": value(table["vgs"])}


def worst(values, key, pick="min"):
    """(corner name, entry) of the least or greatest key over a mapping of corner name to entry."""
    if pick not in ("min", "max"):
        raise ValueError(f"pick must be min or max, not {pick!r}")
    if not values:
        raise ValueError("no values to pick from")
    measure = key if callable(key) else (lambda entry: entry[key])
    chosen = None
    for name, entry in values.items():
        figure = float(measure(entry))
        if math.isnan(figure):
            raise OpointError(f"{name}: the figure is NaN")
        if chosen is None or (figure < chosen[0] if pick == "min" else figure > chosen[0]):
            chosen = (figure, name, entry)
    return chosen[1], chosen[2]


# CLI

def table_jobs():
    jobs = []
    for corner in CORNERS.values():
        for flavour in tech.FLAVOURS:
            for l in TABLE_EXTRA_LENGTHS.get(flavour, ()) + TABLE_LENGTHS:
                deck, _ = gm_id_deck(flavour, corner, l, TABLE_WIDTH, TABLE_VDS, TABLE_POINTS)
                jobs.append(((corner.name, flavour, l), f"{corner.name}_{flavour}_l{l:g}", deck))
    return jobs


def write_table(out, workers=MAX_WORKERS):
    out = Path(out)
    jobs = table_jobs()
    started = time.monotonic()
    results = run_many([(name, deck) for _, name, deck in jobs], out / "runs", workers, TABLE_ITEMS)
    elapsed = time.monotonic() - started
    rows = []
    for (key, name, _), data in zip(jobs, results):
        corner, flavour, l = key
        table = table_from(data, TABLE_WIDTH, l, out / "runs" / name / DECK)
        for level, density in DENSITIES.items():
            point = at_density(table, density)
            rows.append([corner, flavour, f"{l:g}", f"{TABLE_WIDTH:g}", f"{TABLE_VDS:g}", level, f"{density:.3g}",
                         f"{point['gm_id']:.4g}", f"{point['vdsat']:.4g}", f"{point['gds_id']:.4g}",
                         f"{point['vgs']:.4g}"])
    path = out / "gm_id.csv"
    with path.open("w", newline="") as handle:
        handle.write("# generated by python -m feltile.sizing.opoint; pfet figures mirrored\n")
        writer = csv.writer(handle)
        writer.writerow(["corner", "flavour", "l_um", "w_um", "vds_v", "level", "density_a", "gm_id_per_v",
                         "vdsat_v", "gds_id_per_v", "vgs_v"])
        writer.writerows(rows)
    return path, len(jobs), elapsed


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/id, vdsat and gds/id of the four MOS flavours at every corner")
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--workers", type=int, default=MAX_WORKERS)
    options = parser.parse_args(argv)
    path, count, elapsed = write_table(options.out, options.workers)
    print(f"{path}: {count} sweeps in {elapsed:.1f} s on {options.workers} workers")


if __name__ == "__main__":
    main()

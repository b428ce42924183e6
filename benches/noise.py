import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

VREF = 0.3                  # V
IBIAS = 100e-9              # A, drawn from VDD
LOAD = 7e-12                # F on OUT, 2 pF of wiring and the 5 pF hold
PROBE = 10e3                # Hz, capacitance probe in the integration state
FEEDBACK = 1e6              # H, OUT to IN, holds the integration state's DC point
FIRST, LAST, PER_DECADE = 1e3, 1e9, 20
SHARE = 0.9                 # of the LTI output noise power, carried by the noise sources
CANDIDATES = 0.99           # share carried by the devices that may be added to fill a decade
SHAPE = 0.1                 # shortfall of the sources' output power in a decade that adds a device
TOP = 10e6                  # Hz, over ten times the 0.7 MHz loop crossover, top of the fits and the shape check
GATED = 0.01                # density ratio below which a source is off in the other state

STEP = 20e-9                # s, noise sample time
CYCLES = 100                # counted in the transient
RECORD_CYCLES = 200         # drawn for each source and checked against its density
WARM_UP = 1                 # integrations after the start-up that are not counted
START_UP = 5e-6             # s of RST high after EN rises
RESET = 2e-6
INTEGRATION = 10e-6
EDGE = 10e-9
PARK_START = 0.8e-6         # s, the controller's park from the enable
PARK_RESET = 0.7e-6         # s, the controller's park from each rise of RST
GRID = 40e-9                # s, waveform step, on every other noise sample
PERIOD = RESET + INTEGRATION
STOP = START_UP + (WARM_UP + CYCLES) * PERIOD + 0.5 * RESET
SAMPLES = math.ceil(STOP / STEP) + 2
RECORD = math.ceil((START_UP + (WARM_UP + RECORD_CYCLES) * PERIOD + 0.5 * RESET) / STEP) + 2

SEED = 1                    # when signoff gives none
CALIBRATION_SEGMENT = 16384
CALIBRATION_TOLERANCE = 0.1
WHITE_BAND = (1e5, 1e7)     # Hz
FLICKER_BAND = (1e4, 1e6)   # Hz

SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

STATES = ("reset", "int")
GENERATOR = re.compile(r"(\.(rd|rs|rg|rbps|rbpd|rbpb|rbsb|rbdb|id|1overf|igs|igd|igb)|_(thermal|1overf))$")
TERMINALS = {"m": (0, 2), "r": (0, 1)}      # drain and source, or the two ends
ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line|^Undefined parameter|"
                   r"Unable to open|cannot open|^Too (few|many) parameters|singular matrix", re.M)


class BenchError(Exception):
    pass


# RAW FILES
def read_raw(path):
    """Plot name and vectors of a one-plot ngspice raw file, ASCII or binary, real or complex."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise BenchError(f"{path}: cannot read ({error.strerror})") from None

    header, fields, names, position = {}, None, [], 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise BenchError(f"{path}: the header ends before the values")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if fields is not None and len(names) < fields:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(names)):
                raise BenchError(f"{path}: variable {len(names)} is garbled: {line.strip()[:60]}")
            match = re.fullmatch(r"[vi]\((.*)\)", words[1])
            names.append(match[1] if match else words[1])
            continue
        key, _, value = line.partition(":")
        if key in ("Values", "Binary"):
            break
        header[key] = value.strip()
        if key == "Variables":
            try:
                fields = int(header["No. Variables"])
            except (KeyError, ValueError):
                raise BenchError(f"{path}: no count of variables before their list") from None

    try:
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError(f"{path}: no count of points") from None
    if fields is None or len(names) != fields or points < 1:
        raise BenchError(f"{path}: {len(names)} variables listed, {fields} announced, {points} points")
    complex_values = "complex" in header.get("Flags", "")
    width = 2 if complex_values else 1

    if key == "Binary":
        body = data[position:]
        if len(body) != 8 * points * fields * width:
            raise BenchError(f"{path}: {len(body)} bytes of values, expected {8 * points * fields * width}")
        table = np.frombuffer(body, "<f8").reshape(points, fields, width)
    else:
        words = data[position:].decode("latin-1").split()
        if len(words) != points * (fields + 1):
            raise BenchError(f"{path}: {len(words)} words of values, expected {points * (fields + 1)}")
        table = np.empty((points, fields, width))
        for point in range(points):
            row = words[point * (fields + 1):(point + 1) * (fields + 1)]
            if row[0] != str(point):
                raise BenchError(f"{path}: point {point} is numbered {row[0][:20]}")
            try:
                table[point] = [[float(part) for part in word.split(",")] for word in row[1:]]
            except ValueError:
                raise BenchError(f"{path}: point {point} holds a word that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise BenchError(f"{path}: a value is not finite")

    values = table[..., 0] + 1j * table[..., 1] if complex_values else table[..., 0]
    return header.get("Plotname", ""), {name: values[:, index] for index, name in enumerate(names)}


def read_plot(path, plot):
    name, vectors = read_raw(path)
    if name != plot:
        raise BenchError(f"{path}: plot {name!r}, expected {plot!r}")
    return vectors


# NOISE CONTRIBUTIONS
def contributions(vectors, prefix, total):
    """Each device's own output noise (the generator totals), checked to add up in power to the total."""
    devices = {}
    for name, value in vectors.items():
        if name == total or not name.startswith(prefix) or name[len(prefix):len(prefix) + 1] not in "._":
            continue
        device = name[len(prefix) + 1:]
        if device and not GENERATOR.search(device):
            devices[device] = np.asarray(value, dtype=float)
    if total not in vectors:
        raise BenchError(f"no {total} among the noise vectors")
    if not devices:
        raise BenchError(f"no device's {prefix} among the noise vectors")
    summed = sum(value ** 2 for value in devices.values())
    expected = np.asarray(vectors[total], dtype=float) ** 2
    if not np.allclose(summed, expected, rtol=0.01, atol=1e-3 * float(np.max(expected))):
        raise BenchError(f"the devices' {prefix} do not add up to {total}, so a generator was not recognised")
    return devices


def choose(powers, share=SHARE):
    """The fewest devices, largest first, that carry the share of the summed power."""
    for device, power in powers.items():
        if not math.isfinite(power) or power < 0:
            raise BenchError(f"the noise power of {device} is {power!r}")
    total = sum(powers.values())
    if total <= 0:
        raise BenchError("no device carries any noise power")
    chosen, carried = [], 0.0
    for device in sorted(powers, key=lambda device: (-powers[device], device)):
        chosen.append(device)
        carried += powers[device]
        if carried >= share * total:
            break
    return chosen


# NETLIST
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split("$ ")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def element(words):
    """Kind, nets and cell of an X, M or R line."""
    name = words[0]
    if name[0] == "x":
        positional = []
        for word in words[1:]:
            if "=" in word:
                if word.startswith("=") and positional:
                    positional.pop()
                break
            positional.append(word)
        if len(positional) < 2:
            raise BenchError(f"instance {name} has no nets")
        return "x", positional[:-1], positional[-1]
    if name[0] == "m":
        return "m", words[1:5], words[5] if len(words) > 5 else ""
    return "r", words[1:3], ""


def parse_cells(text):
    """{cell: (ports, {instance: (kind, nets, cell)})}; elements outside a subcircuit go under ''."""
    cells = {"": ([], {})}
    current = ""
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = words[1]
            cells[current] = (ports, {})
        elif words[0] == ".ends":
            current = ""
        elif words[0][0] in "xmr" and len(words) >= 3:
            cells[current][1][words[0]] = element(words)
    return cells


def split_device(device):
    match = re.fullmatch(r"([a-z])\.(.+)", device)
    if match:
        return match[1], match[2].split(".")
    return device[0], [device]


def locate(device, cells, top):
    """Instance path, kind and top-level nodes of the netlist element that holds a noise device."""
    kind, path = split_device(device.lower())
    scope, where, prefix, mapping = top, "the testbench", [], {}
    for depth, part in enumerate(path):
        if part not in scope:
            raise BenchError(f"{device}: no {part} in {where}")
        letter, nets, cell = scope[part]
        nodes = [mapping.get(net, net if net == "0" or not prefix else ".".join(prefix + [net])) for net in nets]
        if letter == "x" and cell in cells:
            ports, elements = cells[cell]
            if len(ports) != len(nets):
                raise BenchError(f"{device}: {part} gives {len(nets)} nets to {cell}, which has {len(ports)} ports")
            scope, where, prefix, mapping = elements, f"subcircuit {cell}", prefix + [part], dict(zip(ports, nodes))
            continue
        # The rest of the name is inside a kit cell, which may hold more than one noisy element.
        if letter != "x" and depth < len(path) - 1:
            raise BenchError(f"{device}: {part} is a device, but the name goes deeper")
        return ".".join(path[:depth + 1]), kind, nodes
    raise BenchError(f"{device}: the name ends at a subcircuit, not a device")


def ends(instance, kind, nodes):
    """The two nodes across which an instance's noise current flows (drain and source)."""
    if kind not in TERMINALS:
        raise BenchError(f"{instance}: no noise source is placed on a device of kind {kind}")
    first, second = TERMINALS[kind]
    if len(nodes) <= second:
        raise BenchError(f"{instance} has {len(nodes)} nets")
    if nodes[first] == nodes[second]:
        raise BenchError(f"{instance}: both ends are on {nodes[first]}")
    return nodes[first], nodes[second]


def by_instance(noise, cells, top):
    """Gather the noise devices of each state under the netlist instance that holds them."""
    instances, located = {}, {}
    for state in STATES:
        for part in ("devices", "spectra"):
            grouped = {}
            for device, value in noise[state][part].items():
                if device not in located:
                    located[device] = locate(device, cells, top)
                instance, kind, nodes = located[device]
                if instances.setdefault(instance, (kind, nodes)) != (kind, nodes):
                    raise BenchError(f"{instance} holds noise devices of more than one kind")
                grouped[instance] = grouped.get(instance, 0) + value
            noise[state][part] = grouped
    return instances


# DENSITIES AND FITS
def fit(frequency, density):
    """White plus K/f^alpha, least relative error, both terms at or above zero."""
    if np.any(density <= 0):
        raise BenchError("a current density to fit is not positive")
    best = None
    for alpha in np.arange(0.5, 1.901, 0.01):
        shapes = np.column_stack([np.ones_like(frequency), frequency ** -alpha]) / density[:, None]
        trials = [np.linalg.lstsq(shapes, np.ones_like(frequency), rcond=None)[0]]
        trials += [np.array([np.sum(shapes[:, 0]) / np.sum(shapes[:, 0] ** 2), 0]),
                   np.array([0, np.sum(shapes[:, 1]) / np.sum(shapes[:, 1] ** 2)])]
        for white, flicker in trials:
            if white < 0 or flicker < 0:
                continue
            error = float(np.sum((shapes @ np.array([white, flicker]) - 1) ** 2))
            if best is None or error < best[0]:
                best = (error, float(white), float(flicker), float(alpha) if flicker > 0 else 0.0)
    return best[1:]


def fitted_density(frequency, white, flicker, alpha):
    density = np.full_like(frequency, white, dtype=float)
    if flicker > 0:
        density = density + flicker * frequency ** -alpha
    return density


def source_density(frequency, white, flicker, alpha, step=STEP):
    """One-sided density of a source's current: the fitted density, then linear interpolation between samples."""
    return fitted_density(frequency, white, flicker, alpha) * np.sinc(frequency * step) ** 4


def furthest(ratios, what):
    """The ratio furthest from one, either way."""
    ratios = list(ratios)
    if not ratios:
        raise BenchError(f"no {what} to compare")
    if not all(math.isfinite(ratio) and ratio > 0 for ratio in ratios):
        raise BenchError(f"a {what} is not a positive number")
    return max(ratios, key=lambda ratio: abs(math.log(ratio)))


def decade_ratios(frequency, model, reference):
    ratios = []
    low = FIRST
    while low < TOP * 0.999:
        band = (frequency >= low * 0.999) & (frequency <= low * 10.001)
        ratios.append((low, float(np.trapezoid(model[band], frequency[band]) / np.trapezoid(reference[band], frequency[band]))))
        low *= 10
    return ratios


def welch(signal, step, segment):
    window = np.hanning(segment)
    count = (len(signal) - segment) // (segment // 2) + 1
    if count < 2:
        raise BenchError(f"{len(signal)} samples are too few for segments of {segment}")
    total = 0
    for index in range(count):
        piece = signal[index * segment // 2:index * segment // 2 + segment]
        total = total + np.abs(np.fft.rfft((piece - piece.mean()) * window)) ** 2
    return np.fft.rfftfreq(segment, step), 2 * step * total / count / np.sum(window ** 2)


# GENERATOR
def seed_of(text):
    if text is None or not text.strip():
        return SEED
    try:
        seed = int(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_SEED {text!r} is not a whole number") from None
    if seed < 0:
        raise BenchError(f"SIGNOFF_SEED {seed} is negative")
    return seed


def noise_samples(white, flicker, alpha, seed, count=SAMPLES, step=STEP):
    """White and 1/f^alpha samples (A) of one source, drawn from its own stream."""
    if count < 2 or white < 0 or flicker < 0:
        raise BenchError(f"no samples for {count} points, white {white!r} and flicker {flicker!r}")
    generator = np.random.default_rng(seed)
    white_part = math.sqrt(white / (2 * step)) * generator.standard_normal(count)
    if flicker == 0:
        return white_part, np.zeros(count)

    # The whole record is shaped at once, so the 1/f part holds from 1/(count*step) up to Nyquist.
    frequency = np.fft.rfftfreq(count, step)
    gain = np.zeros_like(frequency)
    gain[1:] = np.sqrt(flicker * frequency[1:] ** -alpha / (2 * step))
    flicker_part = np.fft.irfft(np.fft.rfft(generator.standard_normal(count)) * gain, count)
    return white_part, flicker_part


def density_ratio(series, band, white, flicker, alpha, segment=CALIBRATION_SEGMENT, step=STEP):
    """Mean over a band of the Welch density of a series against a fitted density."""
    frequency, measured = welch(series, step, segment)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if not np.any(inside):
        raise BenchError(f"no Welch bin between {band[0]:g} and {band[1]:g} Hz")
    return float(np.mean(measured[inside] / fitted_density(frequency[inside], white, flicker, alpha)))


def check_ratio(ratio, what):
    if not abs(ratio - 1) <= CALIBRATION_TOLERANCE:
        raise BenchError(f"{what} comes out {ratio:.3f} times its target density")
    return ratio


def write_samples(path, samples, step=STEP):
    np.savetxt(path, np.column_stack([np.arange(len(samples)) * step, samples]), fmt="%.9e")


# CYCLES
def integration_ends(time, out, reset):
    """OUT at the last point before RST starts to rise after each integration."""
    high = float(np.max(reset))
    if high <= 0:
        raise BenchError("RST never rises")
    above = reset > high / 2
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    falls = np.flatnonzero(above[:-1] & ~above[1:]) + 1
    samples = []
    for rise in rises:
        before = falls[falls < rise]
        if before.size == 0:
            continue
        low = np.flatnonzero(reset[before[-1]:rise] <= 0.01 * high)
        if low.size == 0:
            raise BenchError(f"RST does not settle low before {1e6 * time[rise]:.3f} us")
        length = time[rise] - time[before[-1]]
        if abs(length - INTEGRATION) > 0.01 * INTEGRATION:
            raise BenchError(f"an integration lasts {1e6 * length:.3f} us, not {1e6 * INTEGRATION:.0f} us")
        samples.append(out[before[-1] + low[-1]])
    return np.array(samples)


def cycle_figures(samples, cycles=CYCLES):
    # The first integration after the start-up ends about 0.1 mV away from the others, so it is not counted.
    if len(samples) != WARM_UP + cycles:
        raise BenchError(f"{len(samples)} integrations in the waveform, expected {WARM_UP + cycles}")
    samples = samples[WARM_UP:]
    spread = float(np.sqrt(np.mean((samples - samples.mean()) ** 2)))
    if not spread > 0:
        raise BenchError("OUT is the same at the end of every integration, so no noise reached it")
    return {"noise_uv": 1e6 * spread, "noise_cycles": len(samples),
            "noise_se_uv": 1e6 * spread / math.sqrt(2 * len(samples))}


def waveform_figures(path, cycles=CYCLES):
    vectors = read_plot(path, "Transient Analysis (linearized)")
    for name in ("time", "out", "rst"):
        if name not in vectors:
            raise BenchError(f"{path}: no {name} vector")
    time = np.real(vectors["time"])
    if np.any(np.diff(time) <= 0):
        raise BenchError(f"{path}: time does not increase")
    return cycle_figures(integration_ends(time, np.real(vectors["out"]), np.real(vectors["rst"])), cycles)


# DECKS
def testbench(enable, reset, park=("vpark park 0 0",)):
    return "\n".join([
        "vdd vdd 0 {vdd}",
        f"vref vref 0 {VREF}",
        f"ib vdd ib {IBIAS:.6g}",
        f"ven en 0 {enable}",
        f"vrst rst 0 {reset}",
        "vsel sel 0 0",
        *park,
        "xfe vdd 0 in out vref ib en rst sel park frontend",
        "cpd in 0 10p",
        "rpd in 0 1g",
        f"cl out 0 {LOAD:.6g}",
    ])


def states_bench(island):
    return "\n".join([
        testbench("{vdd}", "{vdd}"),
        "cshort out 0 1e-18",
        f"lfeed out in {FEEDBACK:.6g}",
        f".param island={island:.10g}",
        "bq q 0 v = island*v(in) + v(xfe.rt) - v(out)",
    ])


def includes(header, netlist):
    return f'.include "{header}"\n.include "{netlist}"'


def lti_deck(header, netlist):
    sweep = f"dec {PER_DECADE} {FIRST:g} {LAST:g}"
    return f"""noise_lti: frozen reset charge and integration noise, both at OUT
{includes(header, netlist)}
{states_bench(1.0)}
iac 0 in dc 0 ac 1
.control
set num_threads=1
set filetype=ascii
op
let supply = v(vdd)
set supply = $&supply

* ISLAND AGAINST INTEGRATION CAPACITANCE
alter vrst dc=0
ac lin 1 {PROBE:g} {PROBE:g}
let cint = 1/(2*pi*{PROBE:g}*mag(v(out)))
set cint = $&cint
alter cshort c=1
ac lin 1 {PROBE:g} {PROBE:g}
let cisland = 1/(2*pi*{PROBE:g}*mag(v(in)))
set cisland = $&cisland
alter cshort c=1e-18
let island = $cisland/$cint - 1
set island = $&island
echo capacitances $cint $cisland gain $island
alterparam island=$island
reset
* ngspice 45 has no noise analysis with KLU, and reset restores the deck's options, so the noise runs
* go back to the default solver here
option sparse

* RESET, FROZEN CHARGE AT OUT
alter vrst dc=$supply
noise v(q) iac {sweep} 1
write noise_reset_sum.raw
setplot previous
write noise_reset_psd.raw

* INTEGRATION
alter vrst dc=0
noise v(out) iac {sweep} 1
write noise_int_sum.raw
setplot previous
write noise_int_psd.raw
.endc
.end
"""


def transfer_deck(header, netlist, island, places):
    # The fits and the shape check stop at TOP, so the sweeps do too.
    sweep = f"dec {PER_DECADE} {FIRST:g} {TOP:g}"
    sources = "\n".join(f"ih{index} {drain} {source} dc 0 ac 0" for index, (drain, source) in enumerate(places))
    runs = []
    for state, output in (("reset", "v(q)"), ("int", "v(out)")):
        if state == "int":
            runs.append("alter vrst dc=0")
        for index in range(len(places)):
            runs += [f"alter @ih{index}[acmag]=1", f"ac {sweep}", f"write noise_transfer_{state}_{index}.raw {output}",
                     "destroy all", f"alter @ih{index}[acmag]=0"]
    return f"""noise_transfer: current between each pair of nodes that holds a source, to the output of each state
{includes(header, netlist)}
{states_bench(island)}
{sources}
.control
set num_threads=1
set filetype=binary
{chr(10).join(runs)}
.endc
.end
"""


def transient_deck(header, netlist, sources, files):
    # RST starts to rise on a multiple of the waveform step, so each cycle is read at the same phase.
    reset = f"pulse({{vdd}} 0 {START_UP - EDGE:g} {EDGE:g} {EDGE:g} {INTEGRATION:g} {PERIOD:g})"
    # The controller's parks: one from the enable, and one from each rise of RST, in two sources in series.
    park = (f"vpark park park0 pulse(0 {{vdd}} {START_UP + INTEGRATION:g} {EDGE:g} {EDGE:g} {PARK_RESET - EDGE:g} "
            f"{PERIOD:g})",
            f"vpark0 park0 0 pwl(0 0 {EDGE:g} {{vdd}} {PARK_START:g} {{vdd}} {PARK_START + EDGE:g} 0)")
    # The filesource model sets no breakpoints, so this triangle puts a time point on every sample and the
    # corners of the interpolated noise reach the circuit.
    lines = [f"vtick tick 0 pulse(0 1 0 {STEP:g} {STEP:g} {STEP:g} {3 * STEP:g})"]
    for index, source in enumerate(sources):
        lines.append(f'.model noise{index} filesource (file="{files[index]}" amploffset=[0] amplscale=[1] '
                     f'timeoffset=0 timescale=1 timerelative=false amplstep=false)')
        if source["gate"] == "both":
            lines.append(f"an{index} %id([{source['drain']} {source['source']}]) noise{index}")
        else:
            share = "v(rst)/{vdd}" if source["gate"] == "reset" else "(1 - v(rst)/{vdd})"
            lines += [f"an{index} %vd([n{index} 0]) noise{index}",
                      f"bn{index} {source['drain']} {source['source']} i = v(n{index})*{share}"]
    return f"""noise_tran: start-up, one settling cycle and {CYCLES} counted resets and integrations in the dark
{includes(header, netlist)}
{testbench(f"pwl(0 0 {EDGE:g} {{vdd}})", reset, park)}
{chr(10).join(lines)}
.control
set num_threads=1
set filetype=binary
* Any A device makes ngspice cut trtol from 7 to 1, which adds about a sixth to this run, so 7 is kept.
set xtrtol=7
save v(out) v(rst)
tran {GRID:g} {STOP:g} 0 {STEP:g}
linearize v(out) v(rst)
write noise_tran.raw v(out) v(rst)
.endc
.end
"""


# RUNS
def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL, stdout=stream,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = ERROR.search(text)
    if done.returncode != 0 or found:
        reason = text[found.start():].lstrip().split("\n")[0][:120] if found else f"exit code {done.returncode}"
        raise BenchError(f"{name}: ngspice failed ({reason}); see {log}")
    return text


def frequencies_match(reference, other, what):
    if len(other) != len(reference) or not np.allclose(other, reference, rtol=1e-6):
        raise BenchError(f"{what} is not on the frequency grid of the noise runs")


def lti(folder, header, netlist):
    log = ngspice(folder, "noise_lti", lti_deck(header, netlist))
    match = re.search(r"^capacitances (\S+) (\S+) gain (\S+)", log, re.M)
    if not match:
        raise BenchError("noise_lti: the capacitance line is missing from its log")
    cint, cisland, island = (float(word) for word in match.groups())
    if not (cint > 0 and cisland > cint and math.isfinite(island)):
        raise BenchError(f"noise_lti: Cint {cint:.4g} F and Cisland {cisland:.4g} F make no island gain")

    result = {"island": island, "cint": cint, "cisland": cisland}
    for state in STATES:
        total = read_plot(folder / f"noise_{state}_sum.raw", "Integrated Noise")
        spectra = read_plot(folder / f"noise_{state}_psd.raw", "Noise Spectral Density Curves")
        if "frequency" not in spectra:
            raise BenchError(f"noise_{state}_psd.raw has no frequency")
        devices = contributions(total, "onoise_total", "onoise_total")
        result[state] = {
            "total": float(total["onoise_total"][0]),
            "devices": {device: float(value[0]) ** 2 for device, value in devices.items()},
            "frequency": np.real(spectra["frequency"]),
            "spectrum": spectra["onoise_spectrum"] ** 2,
            "spectra": {device: value ** 2 for device, value in contributions(spectra, "onoise", "onoise_spectrum").items()},
        }
    frequencies_match(result["reset"]["frequency"], result["int"]["frequency"], "the integration spectrum")
    return result


def node_pairs(places):
    """Each pair of nodes once, in the order first met.

    The fingers of an extracted device sit on the same two nodes, and the magnitude of a transfer does not
    depend on the direction of the current, so one sweep serves every device on a pair.
    """
    return list(dict.fromkeys(tuple(sorted(place)) for place in places))


def size_sources(folder, header, netlist, noise, candidates, instances):
    """A fitted noise source for each candidate device, from its .noise part over its own transfer."""
    places = [ends(device, *instances[device]) for device in candidates]
    pairs = node_pairs(places)
    ngspice(folder, "noise_transfer", transfer_deck(header, netlist, noise["island"], pairs))
    fitted = noise["reset"]["frequency"] <= TOP * 1.001
    frequency = noise["reset"]["frequency"][fitted]

    transfers = {}
    for index, pair in enumerate(pairs):
        for state in STATES:
            vectors = read_plot(folder / f"noise_transfer_{state}_{index}.raw", "AC Analysis")
            output = "q" if state == "reset" else "out"
            if output not in vectors or "frequency" not in vectors:
                raise BenchError(f"noise_transfer_{state}_{index}.raw lacks frequency or {output}")
            frequencies_match(frequency, np.real(vectors["frequency"]), f"the transfer from {pair[0]} to {pair[1]}")
            transfers[pair, state] = np.abs(vectors[output]) ** 2

    sources = {}
    for index, device in enumerate(candidates):
        transfer, density = {}, {}
        for state in STATES:
            transfer[state] = transfers[tuple(sorted(places[index])), state]
            contribution = noise[state]["spectra"].get(device, np.zeros(fitted.size))[fitted]
            with np.errstate(divide="ignore", invalid="ignore"):
                density[state] = np.where(transfer[state] > 0, contribution / transfer[state], 0.0)

        # A switch that is open in one state must not inject its on-state noise there.
        power = {state: noise[state]["devices"].get(device, 0.0) for state in STATES}
        main = max(STATES, key=lambda state: (power[state], state))
        other = STATES[1 - STATES.index(main)]
        white, flicker, alpha = fit(frequency, density[main])
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = float(np.median(density[other] / density[main]))
        drain, source = places[index]
        sources[device] = {"device": device, "drain": drain, "source": source,
                           "gate": "both" if ratio >= GATED else main, "white": white, "flicker": flicker,
                           "alpha": alpha, "transfer": transfer, "power": power["reset"] + power["int"]}
    return sources


def shape(noise, sources):
    """Per decade and state, the power that the sources put at the output over the .noise power."""
    frequency = noise["reset"]["frequency"]
    inside = frequency <= TOP * 1.001
    table = {}
    for state in STATES:
        model = np.zeros(np.count_nonzero(inside))
        for source in sources:
            if source["gate"] in ("both", state):
                model += (source_density(frequency[inside], source["white"], source["flicker"], source["alpha"])
                          * source["transfer"][state])
        table[state] = decade_ratios(frequency[inside], model, noise[state]["spectrum"][inside])
    ratios = [ratio for rows in table.values() for _, ratio in rows]
    return table, furthest(ratios, "ratio of the sources' spectrum to the .noise spectrum")


def complete(noise, sources, chosen):
    """Add the candidates that fill the decade furthest short of the .noise spectrum, while one is short."""
    chosen = list(chosen)
    frequency = noise["reset"]["frequency"]
    while True:
        table, worst = shape(noise, [sources[device] for device in chosen])
        short = [(ratio, state, low) for state, rows in table.items() for low, ratio in rows if ratio < 1 - SHAPE]
        spare = [device for device in sources if device not in chosen]
        if not short or not spare:
            return chosen, table, worst
        _, state, low = min(short)
        band = (frequency >= low * 0.999) & (frequency <= low * 10.001)
        spectra = noise[state]["spectra"]
        chosen.append(max(spare, key=lambda device: (float(np.trapezoid(spectra[device][band], frequency[band]))
                                                     if device in spectra else 0.0, device)))


def calibrate(sources, seed, count=RECORD):
    """Draw each source's samples and check the density of its white and 1/f parts against the fit."""
    ratios = {"white": [], "flicker": []}
    for index, source in enumerate(sources):
        white, flicker = noise_samples(source["white"], source["flicker"], source["alpha"], seed + index, count)
        source["seed"] = seed + index
        source["samples"] = white + flicker
        checks = (("white", white, WHITE_BAND, (source["white"], 0, 0)),
                  ("flicker", flicker, FLICKER_BAND, (0, source["flicker"], source["alpha"])))
        for kind, series, band, target in checks:
            if source[kind] == 0:
                continue
            ratio = density_ratio(series, band, *target)
            source[f"{kind}_calibration"] = check_ratio(ratio, f"the {kind} part of {source['device']}")
            ratios[kind].append(ratio)
    return {kind: furthest(values, f"{kind} calibration") for kind, values in ratios.items()}


def report(noise, sources, table, calibration):
    lines = [f"island gain {noise['island']:.5g} from Cint {1e12 * noise['cint']:.4g} pF and "
             f"Cisland {1e12 * noise['cisland']:.4g} pF at {PROBE / 1e3:g} kHz",
             "source, drain node, source node, state, share of the LTI power, white A^2/Hz, flicker A^2/Hz at 1 Hz, "
             "alpha, seed, calibration white and flicker"]
    total = sum(noise[state]["total"] ** 2 for state in STATES)
    for source in sources:
        lines.append(f"  {source['device']}, {source['drain']}, {source['source']}, {source['gate']}, "
                     f"{100 * source['power'] / total:.1f}%, {source['white']:.4g}, {source['flicker']:.4g}, "
                     f"{source['alpha']:.2f}, {source['seed']}, "
                     f"{source.get('white_calibration', math.nan):.3f}, {source.get('flicker_calibration', math.nan):.3f}")
    for state, rows in table.items():
        lines.append(f"sources against .noise, {state}: " + ", ".join(f"{low / 1e3:g} kHz {ratio:.3f}" for low, ratio in rows))
    lines.append(f"samples against their density, worst source: white {calibration['white']:.3f}, "
                 f"flicker {calibration['flicker']:.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Noise bench of the front end: LTI .noise figures, seeded noise "
                                                 "sources sized from them, and the spread of OUT over reset cycles.")
    parser.add_argument("--waveform", type=Path, help="only read the cycles from this transient raw file")
    args = parser.parse_args(argv)
    name = Path(sys.argv[0]).name

    try:
        if args.waveform:
            figures = waveform_figures(args.waveform)
        else:
            figures = bench()
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


def bench():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this bench")
    seed = seed_of(os.environ.get("SIGNOFF_SEED"))
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    try:
        netlist_text = netlist.read_text()
        header.read_text()
    except OSError as error:
        raise BenchError(f"cannot read {error.filename}") from None
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    noise = lti(folder, header, netlist)
    instances = by_instance(noise, parse_cells(netlist_text), parse_cells(states_bench(1.0))[""][1])
    powers = {}
    for state in STATES:
        for device, power in noise[state]["devices"].items():
            powers[device] = powers.get(device, 0.0) + power

    candidates = size_sources(folder, header, netlist, noise, choose(powers, CANDIDATES), instances)
    chosen, table, worst = complete(noise, candidates, choose(powers))
    sources = [candidates[device] for device in chosen]
    calibration = calibrate(sources, seed)
    summary = report(noise, sources, table, calibration)
    (folder / "noise_sources.txt").write_text(summary)
    sys.stderr.write(summary)

    # The transient reads the start of each checked record, the same samples that a run of RECORD_CYCLES
    # would read, so its cycles are the first of that run's.
    files = [f"noise_samples_{index}.txt" for index in range(len(sources))]
    for name, source in zip(files, sources):
        write_samples(folder / name, source["samples"][:SAMPLES])
    ngspice(folder, "noise_tran", transient_deck(header, netlist, sources, files))
    cycles = waveform_figures(folder / "noise_tran.raw")

    reset, integration = noise["reset"]["total"], noise["int"]["total"]
    lti_uv = 1e6 * math.hypot(reset, integration)
    return {"noise_reset_uv": 1e6 * reset, "noise_int_uv": 1e6 * integration,
            "noise_lti_uv": lti_uv, "noise_ratio": cycles["noise_uv"] / lti_uv, "g": noise["island"],
            "noise_sources": len(sources), "noise_share": sum(source["power"] for source in sources) / sum(powers.values()),
            "noise_cal_white": calibration["white"], "noise_cal_flicker": calibration["flicker"],
            "noise_shape_worst": worst, **cycles}


if __name__ == "__main__":
    sys.exit(main())

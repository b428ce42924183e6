import argparse
import json
import math
import re
from pathlib import Path

import numpy as np

from feltile import tech
from feltile.sizing import opoint
from feltile.sizing.kt_c import ktc_uv

# FRONT END
VREF = 0.30
SWING = tuple(round(0.25 + 0.05 * step, 2) for step in range(25))     # 0.25 V to 1.45 V
IN_LEVELS = (0.25, 0.30, 0.35)
N1_LEVELS = (0.60, 0.65, 0.70)          # second-stage gate in reset, replica level
BANK = 10e-12
BANK_LOW = 8.73e-12                     # 10 pF bank at the low MiM corner
PHOTODIODE = 10e-12
IN_WIRING = 1e-12
OUT_LOADS = (15e-12, 25e-12)
CS = 5e-12
BETA = 0.49
CC = 3e-12
N1_GATE = 0.5e-12                       # second-stage gate, 20 fingers of 2/1
STEP = 1.145                            # full scale at the low MiM corner
HOT = 85.0

# RESET TIMING
PARK_TIME = 0.7e-6                      # s, the controller's park from each rise of RST
START_PARK = 0.8e-6                     # s, the controller's park from the rise of EN
PARK_BAND = 10e-3
SETTLE_TIME = 1.3e-6
LOOP_TAU = 0.5e-6                       # integrator loop at ss_hot
STARTUP = 2e-6
STAGE2_CURRENT = 20e-6                  # top of the second-stage budget
TAIL_CURRENT = 5e-6                     # top of the tail budget

# Both OTA inputs sit at VREF during the park, so the first stage is balanced and
# the clamp carries only its imbalance, taken as a tenth of the largest tail.
CLAMP_CURRENT = 0.1 * TAIL_CURRENT

# LIMITS
INJECTION_SHARE = 0.25                  # of 1 mV at OUT
RESIDUAL = 1e-3
SETTLE_LEVEL = 0.1e-3                   # an RC reset ends within this of its level
SELECT_FACTOR = 2.0
PARK_SHARE = 0.5                        # of the 10 mV band
CLAMP_HOLD = 5e-3

# SEARCH
L_SWITCH = 0.15
WIDTHS = (0.42, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0, 12.0, 16.0, 20.0, 25.0, 32.0, 40.0)
REVIEW_WIDTHS = {"reset": 2.0, "select": 2.0, "park_in": 2.0, "park_out": 10.0, "clamp_n1": 2.0}
PROBE = 1e-3                            # volts across a switch for its resistance

EPSILON_0 = 8.8541878128e-12
RUNS = Path("build/sizing/switches")


def select_bound(gbw_hz, beta, cs):
    """Largest select resistance, a pole at 3.7 times the loop's crossover."""
    for name, value in (("gbw_hz", gbw_hz), ("beta", beta), ("cs", cs)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, not {value!r}")
    return 1.0 / (2 * math.pi * 3.7 * beta * gbw_hz * cs)


def devices(kind, lvt=False):
    suffix = "_lvt" if lvt else ""
    if kind == "n":
        return [f"nfet_01v8{suffix}"]
    if kind == "p":
        return [f"pfet_01v8{suffix}"]
    if kind == "tg":
        return [f"nfet_01v8{suffix}", f"pfet_01v8{suffix}"]
    raise ValueError(f"switch kind must be n, p or tg, not {kind!r}")


def switch_cards(kind, w, l, wp, a, b, tag, lvt=False):
    cards = []
    for flavour in devices(kind, lvt):
        spec = tech.flavour(flavour)
        width = w if spec["polarity"] == "n" else wp
        length = max(l, spec["l_min"])
        if width < spec["w_min"]:
            raise ValueError(f"{flavour} needs W of {spec['w_min']} um or more, not {width}")
        if spec["polarity"] == "n":
            cards.append(f"xn{tag} {a} gn {b} 0 {tech.KIT_PREFIX}{flavour} W={width} L={length}")
        else:
            cards.append(f"xp{tag} {a} gp {b} vdd {tech.KIT_PREFIX}{flavour} W={width} L={length}")
    return cards


def resistance_deck(kind, w, l, corner, voltages, wp, lvt):
    corner = opoint.corner_of(corner)
    lines = [f"on-resistance of a {kind} switch W={w} L={l} at {corner.name}", opoint.header(corner),
             "vdd vdd 0 {vdd}", "vgn gn 0 {vdd}", "vgp gp 0 0"]
    for index, level in enumerate(voltages):
        lines += [f"va{index} a{index} 0 {level}", f"vb{index} b{index} 0 {level + PROBE}"]
        lines += switch_cards(kind, w, l, wp, f"a{index}", f"b{index}", index, lvt)
    names = [f"c{index}" for index in range(len(voltages))]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"let c{index} = i(vb{index})" for index in range(len(voltages))]
    lines += [f"write {opoint.RAW} {' '.join(names)}", ".endc", ".end", ""]
    return "\n".join(lines), names


def switch_resistance(kind, w, l, corner, voltages, folder=RUNS / "resistance", wp=None, lvt=False,
                      workers=opoint.MAX_WORKERS):
    """On-resistance in Ohm at each node voltage, for one corner or several: {corner name: array}."""
    corners = [corner] if isinstance(corner, (str, opoint.Corner)) else list(corner)
    corners = [opoint.corner_of(each) for each in corners]
    wp = 2 * w if wp is None else wp
    jobs = []
    for each in corners:
        deck, names = resistance_deck(kind, w, l, each, voltages, wp, lvt)
        jobs.append((each.name, deck))
    results = opoint.run_many(jobs, folder, workers, names)
    resistance = {}
    for each, data in zip(corners, results):
        current = np.array([abs(float(data[name][0])) for name in names])
        with np.errstate(divide="ignore"):
            resistance[each.name] = np.where(current > 0, PROBE / current, np.inf)
    return resistance


def select_margins(resistance, voltages, gbw_by_corner, beta, cs):
    """Worst ratio of the bound to the select resistance over corners and voltages; over 1 passes."""
    missing = [name for name in resistance if name not in gbw_by_corner]
    if missing:
        raise ValueError(f"no GBW for {', '.join(missing)}")
    entries = {}
    for name, values in resistance.items():
        values = np.asarray(values, dtype=float)
        if np.isnan(values).any():
            raise opoint.OpointError(f"{name}: select resistance is NaN")
        bound = select_bound(gbw_by_corner[name], beta, cs)
        index = int(np.argmax(values))
        entries[name] = {"margin": float(bound / values[index]), "voltage": float(voltages[index]),
                         "resistance": float(values[index]), "bound": bound}
    corner, entry = opoint.worst(entries, "margin", "min")
    return dict(entry, corner=corner, passed=bool(entry["margin"] > 1))


def select_sweep(w, l, gbw_by_corner, beta, cs, kind="n", voltages=SWING, folder=RUNS / "select_sweep", lvt=False,
                 workers=opoint.MAX_WORKERS):
    """Select resistance at every corner and crossing against select_bound; the worst margin and where."""
    missing = [name for name in opoint.CORNERS if name not in gbw_by_corner]
    if missing:
        raise ValueError(f"no GBW for {', '.join(missing)}; the sweep covers every corner and crossing")
    resistance = switch_resistance(kind, w, l, opoint.CORNERS.values(), voltages, folder, lvt=lvt, workers=workers)
    result = select_margins(resistance, voltages, gbw_by_corner, beta, cs)
    result["resistance_by_corner"] = resistance
    return result


def oxide_capacitance(flavour):
    """Cox in F/m2 from toxe and epsrox of the flavour's models in the kit's models_fet.spice."""
    path = opoint.kit_folder() / "continuous" / "models_fet.spice"
    text = path.read_text()
    start = re.search(rf"^\.subckt\s+{tech.KIT_PREFIX}{flavour}\s", text, re.MULTILINE | re.IGNORECASE)
    if not start:
        raise opoint.OpointError(f"{path}: no subcircuit {tech.KIT_PREFIX}{flavour}")
    end = re.compile(r"^\.subckt\s", re.MULTILINE | re.IGNORECASE).search(text, start.end())
    block = text[start.end():end.start() if end else len(text)]
    values = {}
    for name in ("toxe", "epsrox"):
        found = {float(value) for value in re.findall(rf"\b{name}\s*=\s*([0-9.]+[eE][-+]?[0-9]+|[0-9.]+)", block)}
        if len(found) != 1:
            raise opoint.OpointError(f"{path}: {tech.KIT_PREFIX}{flavour} has {len(found)} values of {name}, "
                                     "not one")
        values[name] = found.pop()
    return values["epsrox"] * EPSILON_0 / values["toxe"]


def charge_injection(w, l, corner, c, kind="n", level=VREF, folder=RUNS / "injection", lvt=False):
    """Half the channel charge W L Cox (Vgs - Vt) onto c, as a signed voltage step."""
    corner = opoint.corner_of(corner)
    if kind not in ("n", "p"):
        raise ValueError(f"charge injection is for one device, n or p, not {kind!r}")
    if not c > 0:
        raise ValueError(f"capacitance must be positive, not {c!r}")
    flavour = devices(kind, lvt)[0]
    card = switch_cards(kind, w, l, w, "a", "b", "", lvt)[0]
    extra = "\n".join(["vdd vdd 0 {vdd}", "vgn gn 0 {vdd}", "vgp gp 0 0", f"va a 0 {level}",
                       f"vb b 0 {level + PROBE}"])
    point = opoint.device_op(card, [card.split()[0]], corner, folder, extra)[card.split()[0]]
    drive = corner.vdd - level if kind == "n" else level
    cox = oxide_capacitance(flavour)
    charge = max(0.0, w * max(l, tech.flavour(flavour)["l_min"]) * 1e-12 * cox * (drive - abs(point["vth"])))
    sign = -1.0 if kind == "n" else 1.0
    return {"charge": charge, "step": sign * charge / 2 / c, "vth": abs(point["vth"]), "drive": drive,
            "cox": cox}


# SIZING

def significant(value, digits=3):
    return float(f"{value:.{digits}g}")


def park_error(resistance, load, current):
    """OUT's distance from VREF after the park: RC tail of the full step plus the drop of the driving current."""
    return STEP * math.exp(-PARK_TIME / (resistance * load)) + resistance * current


def settle_budget():
    """Largest step that the unity-gain loop brings within its share of 1 mV in the 1.3 us settle."""
    return INJECTION_SHARE * RESIDUAL * math.exp(SETTLE_TIME / LOOP_TAU)


def rc_time(resistance, capacitance, start):
    return resistance * capacitance * math.log(start / SETTLE_LEVEL)


def worst_resistance(resistance, voltages, levels):
    picks = [index for index, level in enumerate(voltages) if round(level, 3) in levels]
    entries = {name: {"resistance": float(np.max(values[picks])),
                      "voltage": float(voltages[picks[int(np.argmax(values[picks]))]])}
               for name, values in resistance.items()}
    corner, entry = opoint.worst(entries, "resistance", "max")
    return dict(entry, corner=corner)


def smallest_width(name, check, folder):
    """Smallest width of WIDTHS that passes check, searched from the review's width."""
    start = WIDTHS.index(REVIEW_WIDTHS[name])
    outcome = {}

    def passes(index):
        if index not in outcome:
            outcome[index] = check(WIDTHS[index], Path(folder) / name / f"w{WIDTHS[index]:g}")
        return outcome[index][0]

    index = start
    if passes(index):
        while index > 0 and passes(index - 1):
            index -= 1
    else:
        while not passes(index):
            index += 1
            if index == len(WIDTHS):
                raise opoint.OpointError(f"{name}: no width up to {WIDTHS[-1]} um meets {outcome[index - 1][2]}")
    return WIDTHS[index], outcome[index][1]


def worst_injection(w, corners, capacitance, folder, kind="n", level=VREF):
    """Largest step over corners; a transmission gate adds the pfet's step, of opposite sign, to the nfet's."""
    entries = {}
    for corner in corners:
        where = Path(folder) / corner.name
        if kind == "tg":
            nfet = charge_injection(w, L_SWITCH, corner, capacitance, "n", level, where / "n")
            pfet = charge_injection(2 * w, L_SWITCH, corner, capacitance, "p", level, where / "p")
            entries[corner.name] = {"step": nfet["step"] + pfet["step"], "vth": nfet["vth"]}
        else:
            entries[corner.name] = charge_injection(w, L_SWITCH, corner, capacitance, kind, level, where)
    corner, entry = opoint.worst(entries, lambda item: abs(item["step"]), "max")
    return dict(entry, corner=corner)


def size_switches(gbw_by_corner, folder=RUNS, workers=opoint.MAX_WORKERS, cc=CC):
    """W and L of the reset, select, parking and n1 clamp switches, each with its reason."""
    missing = [name for name in opoint.CORNERS if name not in gbw_by_corner]
    if missing:
        raise ValueError(f"no GBW for {', '.join(missing)}")
    folder = Path(folder)
    corners = list(opoint.CORNERS.values())
    voltages = np.array(SWING)
    summing = PHOTODIODE + IN_WIRING
    budget = settle_budget()
    sizes = {}

    # RESET
    reset_loop = {name: 1 / (2 * math.pi * 3.7 * gbw * summing) for name, gbw in gbw_by_corner.items()}
    reset_startup = STARTUP / (BANK * math.log(STEP / SETTLE_LEVEL))

    def reset_check(w, where):
        resistance = switch_resistance("tg", w, L_SWITCH, corners, SWING, where, workers=workers)
        level = worst_resistance(resistance, voltages, IN_LEVELS)
        loop_margin = min(reset_loop[name] / worst_resistance({name: values}, voltages, IN_LEVELS)["resistance"]
                          for name, values in resistance.items())
        swing = worst_resistance(resistance, voltages, SWING)
        passed = loop_margin > 1 and level["resistance"] < reset_startup
        return passed, {"level": level, "swing": swing, "loop_margin": loop_margin}, \
            f"the reset loop bound and {reset_startup:.0f} Ohm near VREF"

    w, found = smallest_width("reset", reset_check, folder)
    injection = worst_injection(w, corners, BANK_LOW, folder / "reset" / "injection", "tg")
    limit = INJECTION_SHARE * RESIDUAL
    if abs(injection["step"]) > limit:
        raise opoint.OpointError(f"reset: {w}/{L_SWITCH} injects {1e3 * abs(injection['step']):.3f} mV at OUT "
                                 f"({injection['corner']}), above {1e3 * limit:.2f} mV")
    out_noise = ktc_uv(PHOTODIODE + BANK, HOT) * (PHOTODIODE + BANK) / BANK
    sizes["reset"] = {
        "device": "nfet_01v8 and pfet_01v8 transmission gate", "w_n": w, "w_p": 2 * w, "l": L_SWITCH,
        "r_max_ohm": round(found["swing"]["resistance"]), "r_max_corner": found["swing"]["corner"],
        "r_max_at_v": found["swing"]["voltage"], "r_in_ohm": round(found["level"]["resistance"]),
        "injection_mv": significant(1e3 * abs(injection["step"])), "injection_corner": injection["corner"],
        "ktc_out_uv": round(out_noise, 1),
        "reason": (f"Smallest width whose resistance from 0.25 V to 0.35 V ({found['level']['resistance']:.0f} Ohm "
                   f"at {found['level']['corner']}) keeps the pole of IN ({1e12 * summing:g} pF) at 3.7 times the "
                   f"unity-gain crossover in the reset settle (margin {found['loop_margin']:.2f}) and resets 10 pF "
                   f"to 0.1 mV within the 2 us start-up ({reset_startup:.0f} Ohm or less). Near VREF only the nfet "
                   f"conducts. Over the swing the gate reaches {found['swing']['resistance']:.0f} Ohm at "
                   f"{found['swing']['voltage']:.2f} V ({found['swing']['corner']}), which the parking switches "
                   f"cover. Opening it puts half the nfet channel onto IN, "
                   f"{1e3 * abs(injection['step']):.3f} mV at OUT on 8.73 pF against {1e3 * limit:.2f} mV. "
                   f"Its kT/C on the 20 pF summing node is "
                   f"{out_noise:.1f} uV at OUT at 85 C, whatever its size."),
    }

    # SELECT
    levels = np.array(IN_LEVELS)

    def select_check(w, where):
        resistance = switch_resistance("n", w, L_SWITCH, corners, IN_LEVELS, where, workers=workers)
        result = select_margins(resistance, levels, gbw_by_corner, BETA, CS)
        return result["margin"] > SELECT_FACTOR, result, f"a margin of {SELECT_FACTOR:g} on the R3 bound"

    w, found = smallest_width("select", select_check, folder)
    full = select_sweep(w, L_SWITCH, gbw_by_corner, BETA, CS, folder=folder / "select" / "swing", workers=workers)
    injection = worst_injection(w, corners, BANK_LOW, folder / "select" / "injection")
    sizes["select"] = {
        "device": "nfet_01v8 on the IN side", "w": w, "l": L_SWITCH,
        "margin": round(found["margin"], 2), "margin_corner": found["corner"], "r_max_ohm": round(found["resistance"]),
        "bound_ohm": round(found["bound"]), "swing_margin": significant(full["margin"]),
        "swing_corner": full["corner"], "swing_at_v": full["voltage"], "swing_passed": full["passed"],
        "injection_mv": significant(1e3 * abs(injection["step"])), "ktc_uv": round(ktc_uv(BANK_LOW, HOT), 1),
        "reason": (f"Smallest width whose resistance from 0.25 V to 0.35 V stays below half the R3 bound "
                   f"({found['bound']:.0f} Ohm at {found['corner']}, worst margin {found['margin']:.2f}). "
                   f"Over the whole swing an nfet select fails the bound (margin {full['margin']:.3g} at "
                   f"{full['voltage']:.2f} V, {full['corner']}), so it must stay on the IN side at the "
                   f"virtual-ground level. SEL changes only while RST is high, so its injection "
                   f"({1e3 * abs(injection['step']):.3f} mV on 8.73 pF) and kT/C ({ktc_uv(BANK_LOW, HOT):.1f} uV) "
                   f"are reset away."),
    }

    # PARK OUT
    park_limit = PARK_SHARE * PARK_BAND

    def park_out_check(w, where):
        resistance = switch_resistance("n", w, L_SWITCH, corners, IN_LEVELS, where, workers=workers)
        level = worst_resistance(resistance, levels, IN_LEVELS)
        error = park_error(level["resistance"], max(OUT_LOADS), STAGE2_CURRENT)
        return error < park_limit, dict(level, error=error), f"{1e3 * park_limit:g} mV after the park"

    w, found = smallest_width("park_out", park_out_check, folder)
    injection = worst_injection(w, corners, min(OUT_LOADS), folder / "park_out" / "injection")
    if abs(injection["step"]) > budget:
        raise opoint.OpointError(f"park_out: {w}/{L_SWITCH} injects {1e3 * abs(injection['step']):.2f} mV on OUT, "
                                 f"above the {1e3 * budget:.2f} mV that settles in 1.3 us")
    sizes["park_out"] = {
        "device": "nfet_01v8 from OUT to VREF", "w": w, "l": L_SWITCH, "r_max_ohm": round(found["resistance"]),
        "r_max_corner": found["corner"], "park_error_mv": round(1e3 * found["error"], 2),
        "injection_mv": significant(1e3 * abs(injection["step"])), "ktc_uv": round(ktc_uv(min(OUT_LOADS), HOT), 1),
        "reason": (f"Smallest width that brings OUT from 1.445 V to within {1e3 * park_limit:g} mV of VREF "
                   f"(half the 10 mV band) in 0.7 us with 25 pF while the second stage drives "
                   f"{1e6 * STAGE2_CURRENT:g} uA into it: {found['resistance']:.0f} Ohm at {found['corner']} "
                   f"leaves {1e3 * found['error']:.2f} mV. Opening it steps OUT (15 pF) by "
                   f"{1e3 * abs(injection['step']):.3f} mV, within the {1e3 * budget:.2f} mV that the loop settles to "
                   f"0.25 mV in 1.3 us with a 0.5 us time constant. Its kT/C ({ktc_uv(min(OUT_LOADS), HOT):.1f} uV "
                   f"at 85 C) settles out with it."),
    }

    # PARK IN
    def park_in_check(w, where):
        resistance = switch_resistance("n", w, L_SWITCH, corners, IN_LEVELS, where, workers=workers)
        level = worst_resistance(resistance, levels, IN_LEVELS)
        drop = level["resistance"] * 1e-6
        settle = rc_time(level["resistance"], summing, STEP)
        return drop < RESIDUAL and settle < PARK_TIME, dict(level, drop=drop, settle=settle), \
            "1 mV at 1 uA and the 0.7 us park"

    w, found = smallest_width("park_in", park_in_check, folder)
    injection = worst_injection(w, corners, summing, folder / "park_in" / "injection")
    if abs(injection["step"]) > budget:
        raise opoint.OpointError(f"park_in: {w}/{L_SWITCH} injects {1e3 * abs(injection['step']):.2f} mV on IN, "
                                 f"above the {1e3 * budget:.2f} mV that settles in 1.3 us")
    sizes["park_in"] = {
        "device": "nfet_01v8 from IN to VREF", "w": w, "l": L_SWITCH, "r_max_ohm": round(found["resistance"]),
        "r_max_corner": found["corner"], "injection_mv": significant(1e3 * abs(injection["step"])),
        "ktc_uv": round(ktc_uv(summing, HOT), 1),
        "reason": (f"Smallest width that holds IN within 1 mV of VREF against a full-scale 1 uA in power-down "
                   f"({1e3 * found['drop']:.2f} mV at {found['corner']}) and brings IN's {1e12 * summing:g} pF "
                   f"from 1.145 V to 0.1 mV well inside the park ({1e9 * found['settle']:.0f} ns). Opening it "
                   f"steps IN by {1e3 * abs(injection['step']):.3f} mV, within the {1e3 * budget:.2f} mV that "
                   f"settles in 1.3 us, and its kT/C ({ktc_uv(summing, HOT):.1f} uV at 85 C) settles out with it."),
    }

    # N1 CLAMP
    clamp_node = cc + N1_GATE

    def clamp_check(w, where):
        resistance = switch_resistance("n", w, L_SWITCH, corners, N1_LEVELS, where, workers=workers)
        level = worst_resistance(resistance, np.array(N1_LEVELS), N1_LEVELS)
        hold = level["resistance"] * CLAMP_CURRENT
        settle = rc_time(level["resistance"], clamp_node, STEP)
        return hold < CLAMP_HOLD and settle < PARK_TIME, dict(level, hold=hold, settle=settle), \
            f"{1e3 * CLAMP_HOLD:g} mV at {1e6 * CLAMP_CURRENT:g} uA"

    w, found = smallest_width("clamp_n1", clamp_check, folder)
    injection = worst_injection(w, corners, clamp_node, folder / "clamp_n1" / "injection", level=min(N1_LEVELS))
    if abs(injection["step"]) > budget:
        raise opoint.OpointError(f"clamp_n1: {w}/{L_SWITCH} injects {1e3 * abs(injection['step']):.2f} mV on n1, "
                                 f"above the {1e3 * budget:.2f} mV that settles in 1.3 us")
    sizes["clamp_n1"] = {
        "device": "nfet_01v8 from n1 to the replica level", "w": w, "l": L_SWITCH,
        "r_max_ohm": round(found["resistance"]), "r_max_corner": found["corner"],
        "injection_mv": significant(1e3 * abs(injection["step"])), "ktc_uv": round(ktc_uv(clamp_node, HOT), 1),
        "reason": (f"Smallest width that holds n1 within {1e3 * CLAMP_HOLD:g} mV of its level from 0.60 V to "
                   f"0.70 V against a first-stage imbalance of {1e6 * CLAMP_CURRENT:g} uA, a tenth of the largest "
                   f"tail ({1e3 * found['hold']:.2f} mV at "
                   f"{found['corner']}) and restores Cc plus the gate ({1e12 * clamp_node:g} pF) within the park "
                   f"({1e9 * found['settle']:.0f} ns). Opening it steps n1 by {1e3 * abs(injection['step']):.3f} mV, "
                   f"within the {1e3 * budget:.2f} mV settle budget taken for OUT, and its kT/C "
                   f"({ktc_uv(clamp_node, HOT):.1f} uV at 85 C) settles out with it."),
    }
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(description="switch sizes of the front end")
    parser.add_argument("--gbw-mhz", type=float, default=1.0, help="OTA GBW taken at every corner")
    parser.add_argument("--out", default=str(RUNS))
    options = parser.parse_args(argv)
    gbw = {name: options.gbw_mhz * 1e6 for name in opoint.CORNERS}
    print(json.dumps(size_switches(gbw, options.out), indent=2))


if __name__ == "__main__":
    main()

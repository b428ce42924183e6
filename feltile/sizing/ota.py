import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from feltile import tech
from feltile.sizing import noise, opoint
from feltile.sizing.switches import BANK as CINT, BANK_LOW, OUT_LOADS as CLOADS, PARK_TIME, PHOTODIODE as CPD, STEP, VREF
from feltile.sizing.kt_c import BOLTZMANN, KELVIN

SCHEMATIC = Path("schematics/ota.spice")

# REQUIREMENTS OF THE PLAN
IBIAS = 100e-9          # A, from the chip reference
OUT_LOW = 0.25          # bottom of the swing, through the second-stage source switch
OUT_HIGH = 1.445        # top of the low-capacitance full-scale step at 1.62 V
OUT_MID = 0.87          # mid-swing
GAIN_DB = 66.0
PM_DEG = 45.0
STARTUP_US = 2.0
HEADROOM = 0.05         # tail Vds above its Vdsat
SWITCH_DROP = 5e-3      # second-stage source switch at full current
CLOAD = 25e-12          # OUT with the unselected bank
HOLD = 5e-12            # the hold during a sample
C_IN = 1.2e-12          # pair gates and wiring on IN
NOISE_UV = 150.0
NOISE_MARGIN = 1.25     # finding R5
SPREAD_MARGIN = 1.2     # the model's spread and three standard errors of the 200-cycle noise bench
GBW = 0.5e6             # least of the plan's range, for the noise and the power
P2_RATIO = 2.2          # second pole over GBW
LEAST_PMOS_L = 0.5      # PMOS at VDD through power-down, finding R6

# CHOICES
# Current densities are per square (A for W/L of 1). The second stage sits in weak inversion, so that it
# reaches 0.25 V. The first-stage load runs in moderate inversion for less drain noise; the pair's
# n-well on VDD lifts the tail by the body effect to leave it that room. The PMOS density keeps the
# second-stage load in saturation 0.175 V below a 1.62 V supply.
NMOS_DENSITY = 0.15e-6
LOAD_DENSITY = 0.95e-6
PMOS_DENSITY = 0.05e-6
PAIR_DENSITY = 0.17e-6
PAIR_STEP = 4           # pair units come in fours for the ABBA and BAAB rows
PMOS_STEP = 4           # PMOS fingers on PB, so that every device there has an even count of two-finger units
BIAS_COPIES = 38        # IBIAS copies into the PMOS diode; its current sets how fast PB settles at enable
DIODE_FINGERS = 2       # the IBIAS diode is one two-finger unit of its mirror
UNITS = {               # flavour, W, L of one repeated finger
    "pair": ("pfet_01v8_lvt", 4.0, 4.0),
    "load": ("nfet_01v8_lvt", None, 4.0),
    "second": ("nfet_01v8_lvt", 4.0, 2.0),
    "diode": ("nfet_01v8_lvt", None, 2.0),
    "pmos": ("pfet_01v8", 12.0, 1.5),
    "replica_copy": ("pfet_01v8", 4.0, 0.5),
    "replica": ("nfet_01v8_lvt", 4.0, 2.0),
}
LOAD_FINGERS = 4       # two two-finger units a side, interdigitated
NULLING = (1.5, 1.25)   # nfet_01v8 on VDD, near 2.5/gm6
FILTER = (0.42, 20.0)   # nfet_01v8_lvt on VDD from PB to PB2, near 1 MOhm
# Start-up kick of PB: one cap_mim_m3_1 from PB to an inverse of EN. When EN rises it takes PB most of the
# way from VDD to its level at once; the 38 IBIAS copies alone left PB short of it at the end of the 0.8 us
# start-up park at ss, -40 C, 1.62 V. At 32 um PB was still up to 10 mV high when that park ended, and 48 um
# and 56 um overshoot PB at ff, 85 C and slow start-up there (the start-up study over the crossings).
KICK = 40.0             # um
KICK_PULL_UP = (0.42, 2.0)  # weak PMOS of the inverse: it returns slowly in power-down while PB sits on VDD
C_GATE = 5e-15          # gate capacitance in weak inversion, per um2
MIM_UNIT = 22.9         # um, one cap_mim_m3_1 of Cc
MIM_DENSITY = 2e-15     # F/um2 over W and L grown by 0.15 um, typical
MIM_GROW = 0.15
C1_PER_UM2 = C_GATE     # gate of the second stage
RESET_TIME = 2e-6
# The replica is centred below the second stage's gate level. At the end of the 0.8 us start-up park the
# clamp sits 1 mV to 4 mV higher than the DC levels give (PB is still settling), and the start-up study over
# the crossings under mismatch has its slowest samples at ss, -40 C and at ff, 85 C balanced near this centre.
REPLICA_CENTRE = -2e-3  # V, replica level less the gate level, midway between the extremes


class SizingError(ValueError):
    pass


@dataclass
class Check:
    name: str
    value: float
    limit: float
    kind: str               # "min" or "max"
    unit: str
    where: str = ""

    @property
    def ok(self):
        if not math.isfinite(self.value):
            return False
        return self.value >= self.limit if self.kind == "min" else self.value <= self.limit

    def line(self):
        bound = f"at least {self.limit:g}" if self.kind == "min" else f"at most {self.limit:g}"
        place = f" at {self.where}" if self.where else ""
        return f"{self.name} = {self.value:.4g} {self.unit}{place} ({bound}): {'ok' if self.ok else 'MISS'}"


# SIZES FROM THE RULES
def mim_cap(units):
    return units * MIM_DENSITY * (MIM_UNIT + MIM_GROW) ** 2


def noise_front():
    """The front end around the OTA at the low MiM corner."""
    return noise.Front(cint=BANK_LOW, cpd=CPD, cin=C_IN)


def least_cc_units(design, units, most=48):
    """Least Cc units whose dark sample meets the noise row with the margin of finding R5.

    design holds the schematic's own figures at ss_hot with units of Cc; other counts scale Cc and the
    first stage's current together, so the GBW holds.
    """
    budget = NOISE_UV / NOISE_MARGIN / SPREAD_MARGIN
    front = noise_front()
    for count in range(1, most + 1):
        if noise.total_uv(noise.terms(design.scaled(count / units), front)) <= budget:
            return count
    raise SizingError(f"no Cc of up to {most} units meets {budget:g} uV")


def size(cc_units, pair_gm_id, second_gm_id, replica_unit=1e-6, clamp=(2.0, 0.15), replica_fingers=None):
    """Every device of the OTA from the rules, for the Cc units, measured gm/id and replica unit current.

    The replica must recharge Cc through the clamp by the full step within half the park, so its copy
    carries twice Cc STEP over PARK_TIME. Its diode sits at the second stage's density, or has
    replica_fingers where the operating points have trimmed it to the second stage's gate level.
    """
    for name, value in (("Cc units", cc_units), ("pair gm/id", pair_gm_id), ("second-stage gm/id", second_gm_id),
                        ("replica unit current", replica_unit)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"{name} must be a positive number, not {value!r}")
    cc = mim_cap(cc_units)

    # FIRST STAGE
    gm1 = 2 * math.pi * GBW * cc
    copies = max(1, round(2 * gm1 / pair_gm_id / IBIAS))
    tail = copies * IBIAS
    pair_flavour, pair_w, pair_l = UNITS["pair"]
    pair_units = PAIR_STEP * math.ceil(tail / 2 / PAIR_DENSITY / (pair_w / pair_l) / PAIR_STEP)
    load_flavour, _, load_l = UNITS["load"]
    load_w = even_width(tail / 2 / LOAD_DENSITY * load_l / LOAD_FINGERS)

    # SECOND STAGE
    second_flavour, second_w, second_l = UNITS["second"]
    pmos_flavour, pmos_w, pmos_l = UNITS["pmos"]
    bias = BIAS_COPIES * IBIAS
    pmos_units = PMOS_STEP * max(1, math.ceil(bias / (PMOS_DENSITY * pmos_w / pmos_l) / PMOS_STEP))
    unit_current = bias / pmos_units
    tail_units = PMOS_STEP * max(1, round(tail / unit_current / PMOS_STEP))
    gm6 = 0.0
    load_units = PMOS_STEP * math.ceil(pmos_units / PMOS_STEP)
    for _ in range(400):
        current = load_units * unit_current
        second_units = max(1, round(current / NMOS_DENSITY / (second_w / second_l)))
        c1 = C1_PER_UM2 * second_units * second_w * second_l
        load = CLOAD + HOLD
        needed = P2_RATIO * 2 * math.pi * GBW * (load + c1 + c1 * load / cc)
        gm6 = current * second_gm_id
        if gm6 >= needed:
            break
        load_units += PMOS_STEP
    else:
        raise SizingError("the second stage did not converge on its current")
    diode_flavour, _, diode_l = UNITS["diode"]
    diode_w = even_width(IBIAS / NMOS_DENSITY * diode_l / DIODE_FINGERS)

    # PARK REPLICA
    copy_flavour, copy_w, copy_l = UNITS["replica_copy"]
    copies_needed = math.ceil(2 * cc * STEP / PARK_TIME / replica_unit)
    replica_flavour, replica_w, replica_l = UNITS["replica"]
    replica_units = max(1, round(copies_needed * replica_unit / NMOS_DENSITY / (replica_w / replica_l)
                                 if replica_fingers is None else replica_fingers))

    return {
        "generator": "python -m feltile.sizing",
        "currents": {"ibias_na": round(IBIAS * 1e9, 3), "bias_ua": round(bias * 1e6, 4),
                     "tail_ua": round(tail_units * unit_current * 1e6, 4),
                     "second_ua": round(load_units * unit_current * 1e6, 4)},
        "compensation": {"cc_pf": round(cc * 1e12, 4), "cc_units": cc_units, "cc_unit_um": MIM_UNIT},
        "devices": {
            "XB0": device(diode_flavour, diode_w, diode_l, DIODE_FINGERS),
            "XB1": device(diode_flavour, diode_w, diode_l, BIAS_COPIES * DIODE_FINGERS),
            "XBP": device(pmos_flavour, pmos_w, pmos_l, pmos_units),
            "XT": device(pmos_flavour, pmos_w, pmos_l, tail_units),
            "XA": device(pair_flavour, pair_w, pair_l, pair_units),
            "XB": device(pair_flavour, pair_w, pair_l, pair_units),
            "XNA": device(load_flavour, load_w, load_l, LOAD_FINGERS),
            "XNB": device(load_flavour, load_w, load_l, LOAD_FINGERS),
            "XP2": device(pmos_flavour, pmos_w, pmos_l, load_units),
            "XN2": device(second_flavour, second_w, second_l, second_units),
            "XS2": device("nfet_01v8", 4.0, 0.15, 1),
            "XRZ": device("nfet_01v8", *NULLING, 1),
            "XRF": device("nfet_01v8_lvt", *FILTER, 1),
            "XFU": device("pfet_01v8", 0.42, 0.5, 1),
            "XFN": device("nfet_01v8", 1.0, 0.15, 1),
            "XFP": device("pfet_01v8", 1.0, 0.5, 1),
            "XBS": device("nfet_01v8", 1.0, 0.5, 1),
            "XBU": device("pfet_01v8", 0.42, 0.5, 1),
            "XKN": device("nfet_01v8", 0.42, 0.15, 1),
            "XKP": device("pfet_01v8", *KICK_PULL_UP, 1),
            "XCK": device("cap_mim_m3_1", KICK, KICK, 1),
            "XPI": device("pfet_01v8", 0.42, 0.5, 1),
            "XPN": device("nfet_01v8", 0.42, 0.15, 1),
            "XRP": device(copy_flavour, copy_w, copy_l, copies_needed),
            "XRS": device("pfet_01v8", 20.0, 0.5, 1),
            "XRN": device(replica_flavour, replica_w, replica_l, replica_units),
            "XCL": device("nfet_01v8", clamp[0], clamp[1], 1),
            "XCZ": device("nfet_01v8", clamp[0], clamp[1], 1),
        },
    }


def even_width(w):
    """A width on the 10 nm grid, so that the centre of every gate of a mirror lies on the 5 nm grid."""
    return tech.snap(2 * tech.snap(w / 2))


def device(flavour, w, l, count):
    return {"model": flavour, "w": w, "l": l, "mult": count}


# SCHEMATIC
def schematic_sizes(text):
    """Kit devices of the OTA subcircuit by instance: model, W, L and mult, and the Cc units."""
    devices, caps = {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith(("*", ".")):
            continue
        tokens = line.split()
        name = tokens[0].upper()
        model = next((token for token in tokens if token.startswith(tech.KIT_PREFIX)), None)
        if model is None:
            raise SizingError(f"{name} is no kit device: {line}")
        values = dict(token.split("=", 1) for token in tokens if "=" in token)
        try:
            w, l = float(values["W"]), float(values["L"])
        except (KeyError, ValueError):
            raise SizingError(f"{name} lacks a numeric W or L: {line}") from None
        if "cap_mim" in model and [net.upper() for net in tokens[1:3]] == ["CZ", "OUT"]:
            caps.append((w, l))
            continue
        if "cap_mim" in model:
            devices[name] = {"model": model[len(tech.KIT_PREFIX):], "w": w, "l": l, "mult": 1, "nets": tokens[1:3]}
            continue
        mult = int(values.get("mult", values.get("m", 1)))
        if values.get("m", str(mult)) != str(mult):
            raise SizingError(f"{name} has m={values['m']} but mult={mult}")
        devices[name] = {"model": model[len(tech.KIT_PREFIX):], "w": w, "l": l, "mult": mult, "nets": tokens[1:5]}
    return devices, caps


def differences(sizes, text):
    """Lines where the schematic's devices differ from the sizes."""
    devices, caps = schematic_sizes(text)
    found = []
    for name, want in sizes["devices"].items():
        have = devices.get(name)
        if have is None:
            found.append(f"{name} is not in the schematic")
            continue
        for key in ("model", "w", "l", "mult"):
            if (have[key] != want[key]) if key == "model" else abs(have[key] - want[key]) > 1e-9:
                found.append(f"{name} {key}: schematic {have[key]}, sizes {want[key]}")
    for name in sorted(set(devices) - set(sizes["devices"])):
        found.append(f"{name} is in the schematic but not in the sizes")
    unit = sizes["compensation"]["cc_unit_um"]
    if len(caps) != sizes["compensation"]["cc_units"] or any(cap != (unit, unit) for cap in caps):
        found.append(f"Cc: schematic {len(caps)} units {sorted(set(caps))}, sizes "
                     f"{sizes['compensation']['cc_units']} of {unit} um")
    return found


def pmos_at_vdd_short(text):
    """PMOS whose source sits on VDD with L below the least for power-down leakage (finding R6)."""
    devices, _ = schematic_sizes(text)
    return [name for name, item in devices.items()
            if item["model"].startswith("pfet") and item["nets"][2].upper() == "VDD" and item["l"] < LEAST_PMOS_L]


# CHECKS ON OPERATING POINTS
def gain_db(points):
    """Open-loop gain from the first and second stage's gm and gds."""
    first = points["XB"]["gm"] / (points["XB"]["gds"] + points["XNB"]["gds"])
    second = points["XN2"]["gm"] / (points["XN2"]["gds"] + points["XP2"]["gds"])
    return 20 * math.log10(first * second)


def headroom(points):
    """Tail Vds less its Vdsat."""
    tail = points["XT"]
    return abs(tail["vds"]) - abs(tail["vdsat"])


def worst_check(name, values, limit, kind, unit):
    """One Check at the worst of several (where, value) pairs."""
    if not values:
        raise SizingError(f"{name}: no values")
    pick = min if kind == "min" else max
    where, value = pick(values, key=lambda item: item[1])
    return Check(name, value, limit, kind, unit, where)


def pole_zero_pm(gm1, gm6, cc, c1, load, beta, rz):
    """Phase margin of a Miller OTA from its gm, Cc, the gate node's C1 and the load, with the nulling zero."""
    ugf = beta * gm1 / (2 * math.pi * cc)
    p2 = gm6 * cc / (2 * math.pi * (c1 * load + cc * (c1 + load)))
    shift = 1 / gm6 - rz
    zero = 1 / (2 * math.pi * cc * shift) if abs(shift) > 1e-12 else math.inf
    p3 = 1 / (2 * math.pi * rz * c1) if rz > 0 else math.inf
    phase = math.degrees(math.atan(ugf / p2)) + math.degrees(math.atan(ugf / p3))
    phase += math.degrees(math.atan(ugf / zero)) if zero > 0 else -math.degrees(math.atan(ugf / -zero))
    return 90 - phase


def startup_us(gbw, beta=1.0, step=0.03, bias_us=0.3):
    """Bias start plus small-signal settling of a step to 1 mV in unity gain."""
    tau = 1 / (2 * math.pi * beta * gbw)
    return bias_us + 1e6 * tau * math.log(step / 1e-3)


def settled(error, gbw, time):
    """What is left of an error after settling in unity gain for a time."""
    if not (gbw > 0 and time >= 0):
        raise SizingError(f"settling needs a positive GBW and time, not {gbw!r} and {time!r}")
    return abs(error) * math.exp(-2 * math.pi * gbw * time)


def excess_factor(density_v2, gm1, temp_c):
    """Input-referred white density over 4 k T / gm1."""
    return density_v2 * gm1 / (4 * BOLTZMANN * (temp_c + KELVIN))


def split_noise(at_1k, at_100k):
    """White density and flicker coefficient K (of K/f) from densities in V/rtHz at 1 kHz and 100 kHz."""
    low, high = at_1k ** 2, at_100k ** 2
    if not (math.isfinite(low) and math.isfinite(high) and high > 0):
        raise SizingError(f"noise densities must be positive numbers, not {at_1k!r} and {at_100k!r}")
    coefficient = max(0.0, (low - high) / (1 / 1e3 - 1 / 1e5))
    return high - coefficient / 1e5, coefficient


def centred_trim(errors, slope=1.3, centre=0.0):
    """Trim that puts the midpoint of the replica's highest and lowest level errors at centre.

    errors maps each corner to its level error in V and its temperature in C.
    """
    if not errors:
        raise SizingError("no replica level errors to centre")
    low = min(errors, key=lambda name: errors[name][0])
    high = max(errors, key=lambda name: errors[name][0])
    return math.sqrt(replica_trim(errors[low][0] - centre, errors[low][1], slope)
                     * replica_trim(errors[high][0] - centre, errors[high][1], slope))


def replica_trim(error, temp_c, slope=1.3):
    """Factor on the replica diode's fingers that moves its level by -error in weak inversion."""
    if not math.isfinite(error):
        raise SizingError(f"replica level error must be a number, not {error!r}")
    thermal = BOLTZMANN * (temp_c + KELVIN) / 1.602176634e-19
    return math.exp(error / (slope * thermal))

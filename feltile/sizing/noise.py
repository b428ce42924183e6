import math
import numbers
from dataclasses import dataclass, replace

from feltile.sizing.kt_c import BOLTZMANN, KELVIN, ktc_uv

ELECTRON = 1.602176634e-19


class NoiseError(ValueError):
    pass


def positive(name, value, zero=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise NoiseError(f"{name} must be a finite number, not {value!r}")
    if value < 0 or (value == 0 and not zero):
        raise NoiseError(f"{name} must be {'at least zero' if zero else 'positive'}, not {value!r}")
    return float(value)


@dataclass(frozen=True)
class Design:
    """Small-signal figures of the OTA in the front end at one corner.

    Drain noise is given as kappa, the kit's drain-current density over 2 q Id at the device's own
    operating point, so that a pair in weak inversion reads near 0.6 and the kit's nfets near 1.7.
    """
    temp_c: float
    gm1: float              # pair, one side
    half: float             # current of one side
    kappa_pair: float
    kappa_load: float
    cc: float
    rz: float               # nulling device
    gm6: float
    second: float           # second-stage current
    kappa_second: float     # nfet of the second stage
    kappa_p2: float         # its PMOS load
    gm_p2: float
    bias: float             # current of the PMOS bias diode
    kappa_bias: float       # IBIAS diode and its copies, referred to the diode current
    bias_pole: float        # IBIAS node, Hz
    filter_pole: float = math.inf   # PB2 filter, Hz, inf without one
    filter_r: float = 0.0   # its resistor, Ohm

    def __post_init__(self):
        for name in ("gm1", "half", "kappa_pair", "kappa_load", "cc", "gm6", "second", "kappa_second",
                     "kappa_p2", "gm_p2", "bias", "kappa_bias", "bias_pole"):
            positive(name, getattr(self, name))
        if self.filter_pole != math.inf:
            positive("filter_pole", self.filter_pole)
        positive("rz", self.rz, zero=True)
        positive("filter_r", self.filter_r, zero=True)
        positive("temperature in kelvin", self.temp_c + KELVIN)

    @property
    def gbw(self):
        return self.gm1 / (2 * math.pi * self.cc)

    def scaled(self, factor):
        """The same OTA with Cc and the first stage's current scaled together, so the GBW holds."""
        factor = positive("scale", factor)
        return replace(self, cc=self.cc * factor, gm1=self.gm1 * factor, half=self.half * factor)


@dataclass(frozen=True)
class Front:
    cint: float             # selected bank at the corner
    cpd: float = 10e-12
    cin: float = 1.2e-12    # pair gates and wiring on IN
    cout: float = 20e-12    # OUT: wiring, hold, unselected bank and the selected bank in series with IN

    def __post_init__(self):
        for name in ("cint", "cpd", "cout"):
            positive(name, getattr(self, name))
        positive("cin", self.cin, zero=True)

    @property
    def gain(self):
        return (self.cpd + self.cin) / self.cint

    @property
    def beta(self):
        return 1 / (1 + self.gain)


def above(corner, start):
    """Noise bandwidth of a first-order roll-off at corner, counted from start up."""
    return corner * (math.pi / 2 - math.atan(start / corner))


def filtered(first, second, start):
    """Noise bandwidth above start of two first-order roll-offs in cascade."""
    if math.isinf(first):
        return above(second, start)
    if math.isinf(second):
        return above(first, start)
    if math.isclose(first, second, rel_tol=1e-9):
        second *= 1 + 1e-6
    return (first ** 2 * above(second, start) - second ** 2 * above(first, start)) / (first ** 2 - second ** 2)


def terms(design, front):
    """Variance at OUT of one dark sample, each source as (reset part, integration part) in V^2.

    The reset part is the noise frozen on the summing node when RST opens, carried to OUT by
    (Cpd + Cin)/Cint. The loop then holds IN, so the first stage's input noise reaches OUT with the
    noise gain 1 + g up to beta GBW, while a current or voltage injected at OUT or n1 stands there
    directly between the loop's crossover and the second pole.
    """
    kt4 = 4 * BOLTZMANN * (design.temp_c + KELVIN)
    g = front.gain
    gbw = design.gbw
    pole2 = design.gm6 / (2 * math.pi * front.cout)
    found = {}

    # FIRST STAGE, INPUT-REFERRED AND WHITE
    for name, kappa in (("pair", design.kappa_pair), ("load", design.kappa_load)):
        density = 2 * 2 * ELECTRON * design.half * kappa / design.gm1 ** 2
        found[name] = (g ** 2 * density * math.pi / 2 * gbw, (1 + g) * density * math.pi / 2 * gbw)

    # AT OUT, ABOVE THE CROSSOVER
    def at_out(density, first, second):
        return (g ** 2 * density * filtered(first, second, gbw),
                density * filtered(first, second, front.beta * gbw))

    found["nulling"] = at_out(kt4 * design.rz, math.inf, pole2)
    second = 2 * ELECTRON * design.second * (design.kappa_second + design.kappa_p2)
    found["second_stage"] = at_out(second / design.gm6 ** 2, math.inf, pole2)
    bias = 2 * ELECTRON * design.bias * design.kappa_bias * (design.second / design.bias) ** 2
    found["bias"] = at_out(bias / design.gm6 ** 2, design.bias_pole, design.filter_pole)
    resistor = kt4 * design.filter_r * (design.gm_p2 / design.gm6) ** 2
    found["filter"] = at_out(resistor, design.filter_pole, pole2) if design.filter_r > 0 else (0.0, 0.0)

    # RESET SWITCH, kT/Cint LEFT ON THE BANK
    found["reset_ktc"] = ((1e-6 * ktc_uv(front.cint, design.temp_c)) ** 2, 0.0)
    return found


def total_uv(found):
    if not found:
        raise NoiseError("no noise terms")
    return 1e6 * math.sqrt(sum(reset + integration for reset, integration in found.values()))


def largest(found):
    """Name and rms in uV of the term with the most power."""
    if not found:
        raise NoiseError("no noise terms")
    name = max(found, key=lambda key: sum(found[key]))
    return name, 1e6 * math.sqrt(sum(found[name]))

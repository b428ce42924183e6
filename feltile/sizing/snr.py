import argparse
import csv
import math
import numbers
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from feltile.sizing.kt_c import BOLTZMANN, KELVIN, ktc_uv

ELECTRON = 1.602176634e-19
TARGET_DB = 39.0
DUTIES = [0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.10]
CURRENTS = [100e-9, 1e-6]
SOURCES = ("shot", "resistor", "ota_white", "ota_flicker", "reset_ktc", "summing_ktc")


class TargetNotMet(ValueError):
    """No value in the search range reaches the target."""


def _number(name, value, low=None, high=None, low_open=True, high_open=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number, not {value!r}")
    if low is not None and (value <= low if low_open else value < low):
        raise ValueError(f"{name} must be {'above' if low_open else 'at least'} {low}, not {value!r}")
    if high is not None and (value >= high if high_open else value > high):
        raise ValueError(f"{name} must be {'below' if high_open else 'at most'} {high}, not {value!r}")
    return float(value)


def _kelvin(temp_c):
    return _number("temperature", temp_c, low=-KELVIN) + KELVIN


def white_density(gm, excess, temp_c):
    """Input-referred thermal density 4 k T excess / gm of a pair in V^2/Hz."""
    gm = _number("gm", gm, low=0)
    excess = _number("excess factor", excess, low=0)
    return 4 * BOLTZMANN * _kelvin(temp_c) * excess / gm


@dataclass(frozen=True)
class OtaNoise:
    white: float      # input-referred, V^2/Hz
    flicker: float    # K of K/f, V^2
    temp_c: float

    def __post_init__(self):
        _number("white density", self.white, low=0, low_open=False)
        _number("flicker coefficient", self.flicker, low=0, low_open=False)
        _kelvin(self.temp_c)


@dataclass(frozen=True)
class FrontEnd:
    cint: float = 10e-12
    cpd: float = 10e-12
    cin: float = 0.4e-12         # pair gate and wiring, from beta 0.49 of the noise budget
    rpd: float = 1e9
    frame: float = 1e-3
    sample_delay: float = 2e-6   # hold samples OUT 2 us after the current stops
    gbw: float = 0.8e6           # 15 uS over 2 pi 3 pF
    contrast: float = 0.02
    band: tuple = (1.0, 10.0)
    full_scale: float = 1.145

    def __post_init__(self):
        for name in ("cint", "cpd", "rpd", "frame", "gbw", "full_scale"):
            _number(name, getattr(self, name), low=0)
        _number("cin", self.cin, low=0, low_open=False)
        _number("sample_delay", self.sample_delay, low=0, low_open=False)
        _number("contrast", self.contrast, low=0, high=1)
        if len(self.band) != 2:
            raise ValueError(f"band must be (low, high) in Hz, not {self.band!r}")
        low = _number("band edge", self.band[0], low=0)
        _number("band edge", self.band[1], low=low, high=0.5 / self.frame, high_open=True)

    @property
    def summing(self):
        return self.cpd + self.cin + self.cint

    @property
    def gain(self):
        """(Cpd + Cin)/Cint, the part of the noise gain that the reset sample also carries."""
        return (self.cpd + self.cin) / self.cint

    @property
    def beta(self):
        return self.cint / self.summing

    @property
    def sample_rate(self):
        return 1 / self.frame

    def on_time(self, duty):
        return _duty(duty) * self.frame

    def window(self, duty):
        """Reset release to sample, the time over which IN's own currents are integrated."""
        return self.on_time(duty) + self.sample_delay

    def step(self, duty, iph):
        return _current(iph) * self.on_time(duty) / self.cint


FRONT = FrontEnd()

# EXAMPLE OTA
# lvt pair at 0.6 uA a side in weak inversion (n near 1.5), excess factor 2 for pair and mirror, at
# ss_hot's 85 C. The 10 kHz flicker corner stands in until the sized pair's own .noise run exists.
EXAMPLE_GM = 15e-6
EXAMPLE_EXCESS = 2.0
EXAMPLE_CORNER = 10e3
EXAMPLE_TEMP_C = 85.0
EXAMPLE_WHITE = white_density(EXAMPLE_GM, EXAMPLE_EXCESS, EXAMPLE_TEMP_C)
EXAMPLE = OtaNoise(white=EXAMPLE_WHITE, flicker=EXAMPLE_WHITE * EXAMPLE_CORNER, temp_c=EXAMPLE_TEMP_C)


def _duty(duty):
    return _number("duty", duty, low=0, high=1)


def _current(iph):
    return _number("photocurrent", iph, low=0)


def _ota(ota):
    if not isinstance(ota, OtaNoise):
        raise ValueError(f"ota must be an OtaNoise, not {ota!r}")
    return ota


# SOURCES, EACH AS THE VARIANCE OF ONE SAMPLE AT OUT IN V^2
def shot_noise(iph, on_time, cint=FRONT.cint):
    """2 q Iph through the integrator's T sinc(f T)/Cint (thesis eqs. 2.30 and 2.42): q Iph T / Cint^2."""
    iph = _current(iph)
    on_time = _number("on-time", on_time, low=0)
    cint = _number("cint", cint, low=0)
    return ELECTRON * iph * on_time / cint ** 2


def resistor_noise(window, temp_c, rpd=FRONT.rpd, cint=FRONT.cint):
    """4 k T / Rpd integrated over the window like the Rint noise of thesis eq. 2.55: 2 k T window / (Rpd Cint^2)."""
    window = _number("window", window, low=0)
    rpd = _number("rpd", rpd, low=0)
    cint = _number("cint", cint, low=0)
    return 2 * BOLTZMANN * _kelvin(temp_c) * window / (rpd * cint ** 2)


def reset_ktc(temp_c, cint=FRONT.cint):
    """kT/Cint left on the bank when the reset switch opens."""
    return (1e-6 * ktc_uv(cint, temp_c)) ** 2


def summing_ktc(temp_c, front=FRONT):
    """kT on Cpd + Cin + Cint from the reset switch, carried to OUT by the summing-node to Cint ratio."""
    return (1e-6 * ktc_uv(front.summing, temp_c) * front.summing / front.cint) ** 2


def ota_white(ota, duty, front=FRONT):
    """OTA thermal noise at the sample (thesis eq. 2.56 with the capacitive noise gain).

    OUT is (1 + g) vn at the sample, less g vn at reset release, plus vn/Rpd integrated over the
    window, with g = (Cpd + Cin)/Cint. The sample sees the integrating loop (bandwidth beta GBW), the
    reset sample the unity-gain loop (GBW), and both have a first-order noise bandwidth of pi/2 times
    theirs. They lie at least the sample delay apart, many loop time constants, so they add as powers.
    """
    ota = _ota(ota)
    window = front.window(duty)
    integrating = ota.white / front.beta ** 2 * math.pi / 2 * front.beta * front.gbw
    reset = front.gain ** 2 * ota.white * math.pi / 2 * front.gbw
    through_rpd = ota.white * window / (2 * (front.rpd * front.cint) ** 2)
    return integrating + reset + through_rpd


def ota_transfer(frequency, duty, front=FRONT):
    """Gain from the OTA's input-referred noise to the OUT sample, as a function of frequency in Hz.

    The reset subtracts g vn(t0) from (1 + g) vn(ts), so noise well below 1/(ts - t0) reaches OUT
    with a gain of 1 and is not cancelled. That is the unity term of thesis eq. 2.56.
    """
    frequency = np.asarray(frequency, dtype=float)
    window = front.window(duty)
    gain = front.gain
    integrating = (1 + gain) / (1 + 1j * frequency / (front.beta * front.gbw))
    reset = gain / (1 + 1j * frequency / front.gbw) * np.exp(-2j * np.pi * frequency * window)
    through_rpd = (window / (front.rpd * front.cint) * np.sinc(frequency * window)
                   * np.exp(-1j * np.pi * frequency * window))
    return integrating - reset + through_rpd


def ota_flicker(ota, duty, front=FRONT):
    """K/f flicker noise in one sample, counted from the band's low edge up."""
    ota = _ota(ota)
    window = front.window(duty)
    top = 100 * front.gbw

    # The reset term rotates with f window, so the grid follows it until the loop has rolled off.
    logarithmic = np.geomspace(front.band[0], top, 4000)
    linear = np.linspace(front.band[0], 20 * front.gbw, int(20 * 20 * front.gbw * window) + 2)
    frequency = np.unique(np.concatenate([logarithmic, linear]))
    density = ota.flicker / frequency * np.abs(ota_transfer(frequency, duty, front)) ** 2
    return float(np.trapezoid(density, frequency))


# IN THE SIGNAL BAND AFTER SAMPLING
def in_band(variance, front=FRONT):
    """Band share of a source whose samples are uncorrelated from frame to frame (thesis eq. 2.44)."""
    low, high = front.band
    return variance * 2 * (high - low) / front.sample_rate


def ota_flicker_band(ota, duty, front=FRONT):
    """K/f noise in the signal band after sampling, with every alias k fs +- f (thesis eq. 2.44)."""
    ota = _ota(ota)
    low, high = front.band
    rate = front.sample_rate

    frequency = np.geomspace(low, high, 200)
    baseband = ota.flicker / frequency * np.abs(ota_transfer(frequency, duty, front)) ** 2
    total = float(np.trapezoid(baseband, frequency))

    # Aliases, with the transfer held at k fs across the narrow band. Past 20 GBW the loop has
    # cut the remaining aliases to about 1e-4 of the total, so they are left out to keep this fast.
    order = np.arange(1, int(20 * front.gbw / rate) + 2)
    centre = order * rate
    spread = np.log1p((high - low) / (centre + low)) + np.log1p((high - low) / (centre - high))
    total += float(np.sum(ota.flicker * spread * np.abs(ota_transfer(centre, duty, front)) ** 2))
    return total


def band_noise(duty, iph, ota, front=FRONT, sources=SOURCES):
    """Noise power of each source in the signal band at OUT, in V^2."""
    ota = _ota(ota)
    iph = _current(iph)
    _duty(duty)
    unknown = set(sources) - set(SOURCES)
    if unknown or not sources:
        raise ValueError(f"sources must be taken from {SOURCES}, not {sources!r}")
    temp_c = ota.temp_c
    terms = {
        "shot": lambda: in_band(shot_noise(iph, front.on_time(duty), front.cint), front),
        "resistor": lambda: in_band(resistor_noise(front.window(duty), temp_c, front.rpd, front.cint), front),
        "ota_white": lambda: in_band(ota_white(ota, duty, front), front),
        "ota_flicker": lambda: ota_flicker_band(ota, duty, front),
        "reset_ktc": lambda: in_band(reset_ktc(temp_c, front.cint), front),
        "summing_ktc": lambda: in_band(summing_ktc(temp_c, front), front),
    }
    return {name: terms[name]() for name in SOURCES if name in sources}


def sample_noise_uv(ota, duty=0.01, front=FRONT):
    """rms of one dark sample at OUT in uV, the quantity of the noise row."""
    ota = _ota(ota)
    variance = (resistor_noise(front.window(duty), ota.temp_c, front.rpd, front.cint)
                + ota_white(ota, duty, front) + ota_flicker(ota, duty, front)
                + reset_ktc(ota.temp_c, front.cint) + summing_ktc(ota.temp_c, front))
    return 1e6 * math.sqrt(variance)


# SNR AT THE DETECTOR
def signal(duty, iph, front=FRONT):
    """AC amplitude at OUT, contrast times the step, as sampling restores it (thesis section 2.4.2)."""
    return front.contrast * front.step(duty, iph)


def snr_db(duty, iph, ota, front=FRONT, sources=SOURCES):
    """SNR of one channel in dB.

    Signal power over the noise in the signal band, as defined in "Low-power pulse oximetry and
    transimpedance amplifiers" (section 2.2, eq. 2.10, and section 2.4.1, eq. 2.35), so it compares
    directly with the 39 dB of section 2.2.
    """
    noise = sum(band_noise(duty, iph, ota, front, sources).values())
    if not noise > 0:
        raise ValueError(f"no noise power from {sources!r}, so the SNR is unbounded")
    return 10 * math.log10(signal(duty, iph, front) ** 2 / noise)


def least_duty(iph, ota, target_db=TARGET_DB, front=FRONT, lowest=DUTIES[0], highest=DUTIES[-1],
               resolution=1e-3):
    """Least duty in [lowest, highest] that reaches target_db, by bisection on log duty.

    The answer always meets the target and lies within a factor 1 + resolution of the true least duty.
    """
    _current(iph)
    _ota(ota)
    target_db = _number("target", target_db)
    lowest = _duty(lowest)
    highest = _duty(highest)
    resolution = _number("resolution", resolution, low=0)
    if not lowest < highest:
        raise ValueError(f"search range {lowest} to {highest} is empty")

    if snr_db(highest, iph, ota, front) < target_db:
        raise TargetNotMet(f"{target_db} dB is not reached at {100 * highest:g}% duty with {iph:g} A "
                           f"({snr_db(highest, iph, ota, front):.2f} dB)")
    if snr_db(lowest, iph, ota, front) >= target_db:
        return lowest
    low, high = lowest, highest
    while high / low > 1 + resolution:
        middle = math.sqrt(low * high)
        if snr_db(middle, iph, ota, front) >= target_db:
            high = middle
        else:
            low = middle
    return high


def min_gm_for(target_db, duty, iph, output_noise_uv=150.0, excess=EXAMPLE_EXCESS,
               flicker=EXAMPLE.flicker, temp_c=EXAMPLE_TEMP_C, front=FRONT):
    """Least input-pair gm in S that meets target_db and the output-noise row at a fixed GBW.

    Every noise term is a constant plus a part of the OTA's white noise, which goes as 1/gm, so
    each limit is solved exactly and the larger gm wins.
    """
    target_db = _number("target", target_db)
    limit = _number("output noise", output_noise_uv, low=0)
    _current(iph)
    unit = OtaNoise(white=white_density(1.0, excess, temp_c), flicker=flicker, temp_c=temp_c)
    quiet = OtaNoise(white=0.0, flicker=flicker, temp_c=temp_c)

    # Output-noise row
    per_gm = ota_white(unit, duty, front)
    fixed = (1e-6 * sample_noise_uv(quiet, duty, front)) ** 2
    room = (1e-6 * limit) ** 2 - fixed
    if not room > 0:
        raise TargetNotMet(f"the terms outside the pair already give {sample_noise_uv(quiet, duty, front):.1f} uV "
                           f"against {limit:g} uV")
    for_noise = per_gm / room

    # SNR
    band_per_gm = in_band(per_gm, front)
    fixed = sum(band_noise(duty, iph, quiet, front).values())
    room = signal(duty, iph, front) ** 2 / 10 ** (target_db / 10) - fixed
    if not room > 0:
        raise TargetNotMet(f"the terms outside the pair already hold the SNR below {target_db} dB "
                           f"at {100 * duty:g}% duty with {iph:g} A")
    for_snr = band_per_gm / room
    return max(for_noise, for_snr)


# TABLE
def current_label(iph):
    return f"{iph * 1e6:g} uA" if iph >= 1e-6 else f"{iph * 1e9:g} nA"


def table(duties=DUTIES, currents=CURRENTS, ota=EXAMPLE, front=FRONT):
    """One row a duty, with the SNR, the OUT step and whether the step passes full scale for each current."""
    rows = []
    for duty in duties:
        row = {"duty": _duty(duty), "on_time": front.on_time(duty), "currents": []}
        for iph in currents:
            step = front.step(duty, iph)
            row["currents"].append({"iph": iph, "snr_db": snr_db(duty, iph, ota, front), "step_v": step,
                                    "over_full_scale": step > front.full_scale})
        rows.append(row)
    return rows


def header(currents):
    names = ["duty_pct", "on_time_us"]
    for iph in currents:
        label = current_label(iph).replace(" ", "")
        names += [f"snr_db_{label}", f"step_v_{label}", f"over_full_scale_{label}"]
    return names


def cells(row):
    values = [f"{100 * row['duty']:g}", f"{1e6 * row['on_time']:g}"]
    for entry in row["currents"]:
        values += [f"{entry['snr_db']:.1f}", f"{entry['step_v']:.3f}", "yes" if entry["over_full_scale"] else "no"]
    return values


def write_csv(rows, currents, path, origin):
    with open(path, "w", newline="") as handle:
        handle.write(f"# generated by {origin}\n")
        writer = csv.writer(handle)
        writer.writerow(header(currents))
        writer.writerows(cells(row) for row in rows)


def write_rst(rows, currents, path, origin, front=FRONT):
    titles = ["Duty (%)", "On-time (us)"]
    for iph in currents:
        label = current_label(iph)
        titles += [f"SNR at {label} (dB)", f"Step at {label} (V)", f"Past {front.full_scale:g} V"]
    lines = [f".. generated by {origin}, do not edit", "", ".. list-table::", "   :header-rows: 1", ""]
    for values in [titles] + [cells(row) for row in rows]:
        lines.append(f"   * - {values[0]}")
        lines += [f"     - {value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def write_plot(rows, currents, path, origin, target_db=TARGET_DB):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    duties = [100 * row["duty"] for row in rows]
    for index, iph in enumerate(currents):
        snr = [row["currents"][index]["snr_db"] for row in rows]
        line, = axes.plot(duties, snr, marker="o", label=current_label(iph))
        over = [(duty, value) for duty, value, row in zip(duties, snr, rows) if row["currents"][index]["over_full_scale"]]
        if over:
            axes.plot(*zip(*over), linestyle="none", marker="o", markersize=10, markerfacecolor="none",
                      color=line.get_color())
    axes.axhline(target_db, color="black", linestyle="--", label=f"{target_db:g} dB")
    axes.set_xscale("log")
    axes.set_xlabel("LED duty (%)")
    axes.set_ylabel("SNR at the detector (dB)")
    axes.set_title("Circled points step past full scale", fontsize="small")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120, metadata={"Software": origin, "Description": f"generated by {origin}"})
    plt.close(figure)


def main(argv=None):
    origin = "python -m feltile.sizing.snr"
    parser = argparse.ArgumentParser(prog=origin, description="SNR at the detector against LED duty.")
    parser.add_argument("--out", default="build/sizing", help="output folder (default build/sizing)")
    args = parser.parse_args(argv)
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)

    rows = table(DUTIES, CURRENTS, EXAMPLE)
    write_csv(rows, CURRENTS, folder / "snr.csv", origin)
    write_rst(rows, CURRENTS, folder / "snr.rst", origin)
    write_plot(rows, CURRENTS, folder / "snr.png", origin)

    print(" ".join(header(CURRENTS)))
    for row in rows:
        print(" ".join(cells(row)))
    status = 0
    for iph in CURRENTS:
        label = current_label(iph).replace(" ", "")
        try:
            print(f"least_duty_pct_{label} = {100 * least_duty(iph, EXAMPLE):.4g}")
        except TargetNotMet as error:
            print(f"least_duty_pct_{label}: {error}")
            status = 1
        try:
            print(f"min_gm_us_{label} = {1e6 * min_gm_for(TARGET_DB, 0.01, iph):.4g}")
        except TargetNotMet as error:
            print(f"min_gm_us_{label}: {error}")
            status = 1
    print(f"sample_noise_uv = {sample_noise_uv(EXAMPLE):.4g}")
    return status


if __name__ == "__main__":
    sys.exit(main())

"""The filter's model of f0, Q and output noise, run as `python3 -m rumba.model PARAMS.toml`."""

import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from rumba.measure import MeasureError, filter_pole_pair
from rumba.post import F0_NOMINAL

BOLTZMANN = 1.380649e-23

# The ac bench's grid (dec 40, 10 kHz to 100 MHz) and the noise bench's band
AC_GRID = np.logspace(4, 8, 161)
NOISE_BAND = (10e3, 10e6)
NOISE_POINTS_PER_DECADE = 200

PREFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "µ": 1e-6, "m": 1e-3, "k": 1e3, "M": 1e6,
            "G": 1e9, "T": 1e12}


class ParameterError(ValueError):
    """The parameter file is missing, unreadable or incomplete."""


# Parameter file

@dataclass
class Transfer:
    """dc·Π(1 + s/2πz) / Π(1 + s/2πp), with z and p in Hz and negative in the right half-plane."""
    dc: float
    zeros: list = field(default_factory=list)
    poles: list = field(default_factory=list)

    def __call__(self, s):
        value = self.dc * np.ones_like(s)
        for zero in self.zeros:
            value = value * (1 + s / (2 * np.pi * zero))
        for pole in self.poles:
            value = value / (1 + s / (2 * np.pi * pole))
        return value


def quantity(value, unit, where):
    """A number in SI units from a plain number or a string such as "4.02 pF"."""
    if isinstance(value, bool):
        raise ParameterError(f"{where}: {value!r} is not a number")
    if isinstance(value, (int, float)):
        number = float(value)
    elif isinstance(value, str):
        match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(\S*)\s*", value)
        if not match:
            raise ParameterError(f"{where}: {value!r} is not a number with a unit")
        suffix = match[2]
        if suffix and (not unit or not suffix.endswith(unit)):
            raise ParameterError(f"{where}: {value!r} is not in {unit}")
        prefix = suffix[: len(suffix) - len(unit)] if suffix else ""
        if prefix not in PREFIXES:
            raise ParameterError(f"{where}: unknown prefix {prefix!r} in {value!r}")
        number = float(match[1]) * PREFIXES[prefix]
    else:
        raise ParameterError(f"{where}: {value!r} is not a number")
    if not math.isfinite(number):
        raise ParameterError(f"{where}: {value!r} is not finite")
    return number


def transfer(value, where):
    if not isinstance(value, dict):
        raise ParameterError(f"{where}: must be a table with dc, zeros and poles")
    check_keys(value, {"dc", "zeros", "poles"}, where)
    roots = {}
    for kind in ("zeros", "poles"):
        if not isinstance(value[kind], list):
            raise ParameterError(f"{where}.{kind}: must be a list of frequencies")
        roots[kind] = [quantity(item, "Hz", f"{where}.{kind}") for item in value[kind]]
        if any(root == 0 for root in roots[kind]):
            raise ParameterError(f"{where}.{kind}: a zero or pole cannot sit at 0 Hz")
    return Transfer(quantity(value["dc"], "", f"{where}.dc"), roots["zeros"], roots["poles"])


def check_keys(table, wanted, where):
    missing = sorted(set(wanted) - set(table))
    unknown = sorted(set(table) - set(wanted))
    if missing:
        raise ParameterError(f"{where}: missing {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"{where}: unknown {', '.join(unknown)}")


# Each group with its keys and units; "transfer" marks an alpha or beta
LAYOUT = {
    "passives": {"r1": "Ohm", "r2": "Ohm", "r3": "Ohm", "c1": "F", "c2": "F", "r_end_capacitance": "F"},
    "nodes": {"a_capacitance": "F", "a_resistance": "Ohm", "b_capacitance": "F", "b_resistance": "Ohm",
              "vout_capacitance": "F", "vout_resistance": "Ohm", "adc_capacitance": "F",
              "x1_capacitance": "F", "x2_capacitance": "F"},
}
DVCC_KEYS = {"alpha": "transfer", "r_x": "Ohm", "c_x": "F", "c_y": "F", "noise": "V/rtHz", "noise_corner": "Hz",
             "x_noise": "A/rtHz", "x_noise_corner": "Hz"}
Z_KEYS = {"beta": "transfer", "r_z": "Ohm", "c_z": "F", "noise": "A/rtHz", "noise_corner": "Hz"}
OUTPUTS = {"dvcc1": ["z1", "z2", "zn"], "dvcc2": ["zn"]}


def read_group(table, keys, where, extra=()):
    if not isinstance(table, dict):
        raise ParameterError(f"{where}: must be a table")
    check_keys(table, set(keys) | set(extra), where)
    group = {}
    for key, unit in keys.items():
        if unit == "transfer":
            group[key] = transfer(table[key], f"{where}.{key}")
            continue
        value = quantity(table[key], unit, f"{where}.{key}")
        # R_X may be zero; every other resistance divides
        if unit == "Ohm" and key != "r_x" and value <= 0:
            raise ParameterError(f"{where}.{key}: a resistance must be positive")
        if value < 0:
            raise ParameterError(f"{where}.{key}: must not be negative")
        group[key] = value
    return group


def parse(text, where="parameters"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{where}: {error}") from None
    check_keys(data, {"temperature", *LAYOUT, *OUTPUTS}, where)
    parameters = {"temperature": quantity(data["temperature"], "degC", "temperature")}
    if parameters["temperature"] < -273.15:
        raise ParameterError("temperature: below absolute zero")
    for name, keys in LAYOUT.items():
        parameters[name] = read_group(data[name], keys, name)
    for name, outputs in OUTPUTS.items():
        parameters[name] = read_group(data[name], DVCC_KEYS, name, outputs)
        for output in outputs:
            parameters[name][output] = read_group(data[name][output], Z_KEYS, f"{name}.{output}")
    return parameters


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: {error.strerror}") from None
    return parse(text, str(path))


# Network

def node_loads(p, s):
    """Admittances of nodes A, B, VOUT and of the two X terminals, each with every part that hangs on it."""
    passives, nodes, d1, d2 = p["passives"], p["nodes"], p["dvcc1"], p["dvcc2"]
    g1, g2, g3 = 1 / passives["r1"], 1 / passives["r2"], 1 / passives["r3"]
    r_end = passives["r_end_capacitance"]

    c_a = nodes["a_capacitance"] + d1["z1"]["c_z"] + d2["c_y"]
    g_a = 1 / nodes["a_resistance"] + 1 / d1["z1"]["r_z"]
    c_b = nodes["b_capacitance"] + d1["zn"]["c_z"] + d2["zn"]["c_z"] + d1["c_y"]
    g_b = 1 / nodes["b_resistance"] + 1 / d1["zn"]["r_z"] + 1 / d2["zn"]["r_z"]
    c_o = nodes["vout_capacitance"] + d1["z2"]["c_z"] + r_end
    g_o = g3 + 1 / nodes["vout_resistance"] + 1 / d1["z2"]["r_z"]

    return {
        "a": s * (passives["c1"] + c_a) + g_a,
        "b": s * (passives["c2"] + c_b) + g_b,
        "out": g_o + s * (c_o + nodes["adc_capacitance"]),
        "x1": g2 + s * (d1["c_x"] + r_end + nodes["x1_capacitance"]),
        "x2": g1 + s * (d2["c_x"] + r_end + nodes["x2_capacitance"]),
    }


def network(p, freq, sources):
    """vOUT - VMID for the sources given, each a value or an array over freq.

    Sources: "i" (sensor current into node A), "e1" and "e2" (input voltage noise at Y), "x1" and "x2"
    (noise current drawn from X, for R2 and R1), "a", "b" and "out" (current into the node).
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    source = {name: sources.get(name, 0.0) for name in ("i", "e1", "e2", "x1", "x2", "a", "b", "out")}
    d1, d2 = p["dvcc1"], p["dvcc2"]
    b11, b12, b13 = d1["z1"]["beta"](s), d1["z2"]["beta"](s), d1["zn"]["beta"](s)
    b21 = d2["zn"]["beta"](s)
    y = node_loads(p, s)

    # iX = t·(vY + e) + k·i_noise, from vX = alpha·(vY + e) - RX·iX and iX = vX·yX + i_noise
    k1 = 1 / (1 + d1["r_x"] * y["x1"])
    k2 = 1 / (1 + d2["r_x"] * y["x2"])
    t1 = d1["alpha"](s) * y["x1"] * k1
    t2 = d2["alpha"](s) * y["x2"] * k2
    free1 = t1 * source["e1"] + k1 * source["x1"]
    free2 = t2 * source["e2"] + k2 * source["x2"]

    # node A:  I + b11·iX1 = vA·yA,   iX1 = t1·vB + free1
    # node B:  -b13·iX1 - b21·iX2 = vB·yB,   iX2 = t2·vA + free2
    m_aa, m_ab = y["a"], -b11 * t1
    m_ba, m_bb = b21 * t2, y["b"] + b13 * t1
    rhs_a = source["i"] + source["a"] + b11 * free1
    rhs_b = source["b"] - b13 * free1 - b21 * free2
    det = m_aa * m_bb - m_ab * m_ba
    v_b = (m_aa * rhs_b - m_ba * rhs_a) / det

    i_x1 = t1 * v_b + free1
    return (b12 * i_x1 + source["out"]) / y["out"]


def response(p, freq=AC_GRID):
    """vOUT/I in ohms."""
    return network(p, freq, {"i": 1.0})


# Noise

def noise_sources(p, freq):
    """Each independent noise source: its name, where it enters the network, and its density in V²/Hz or A²/Hz."""
    four_kt = 4 * BOLTZMANN * (p["temperature"] + 273.15)
    passives, d1, d2 = p["passives"], p["dvcc1"], p["dvcc2"]

    def density(part, key="noise"):
        return part[key] ** 2 * (1 + part[f"{key}_corner"] / freq)

    return [
        ("r1", "x2", four_kt / passives["r1"] * np.ones_like(freq)),
        ("r2", "x1", four_kt / passives["r2"] * np.ones_like(freq)),
        ("r3", "out", four_kt / passives["r3"] * np.ones_like(freq)),
        ("dvcc1_input", "e1", density(d1)),
        ("dvcc1_x", "x1", density(d1, "x_noise")),
        ("dvcc1_z1", "a", density(d1["z1"])),
        ("dvcc1_z2", "out", density(d1["z2"])),
        ("dvcc1_zn", "b", density(d1["zn"])),
        ("dvcc2_input", "e2", density(d2)),
        ("dvcc2_x", "x2", density(d2, "x_noise")),
        ("dvcc2_zn", "b", density(d2["zn"])),
    ]


def output_noise(p, band=NOISE_BAND):
    """Output noise in Vrms over the band, and each source's share in Vrms."""
    decades = math.log10(band[1] / band[0])
    freq = np.logspace(math.log10(band[0]), math.log10(band[1]), int(decades * NOISE_POINTS_PER_DECADE) + 1)
    gains = {}
    shares = {}
    for name, entry, density in noise_sources(p, freq):
        if entry not in gains:
            gains[entry] = np.abs(network(p, freq, {entry: 1.0})) ** 2
        power = gains[entry] * density
        shares[name] = math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))
    return math.sqrt(sum(value**2 for value in shares.values())), shares


def figures(p):
    f0, q, _, _ = filter_pole_pair(AC_GRID, response(p), F0_NOMINAL)
    total, _ = output_noise(p)
    return {"f0_mhz": f0 / 1e6, "q": q, "vn_uvrms": total * 1e6}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1:
        print("usage: python3 -m rumba.model PARAMS.toml", file=sys.stderr)
        return 2
    try:
        parameters = load(arguments[0])
        result = figures(parameters)
        _, shares = output_noise(parameters)
    except (ParameterError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for name, value in shares.items():
        print(f"vn_{name}_uvrms = {value * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

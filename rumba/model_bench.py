"""Command bench `model`: the model fitted from block runs at signoff's corner, against the whole circuit."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from rumba import model
from rumba.measure import MeasureError, fit_noise, fit_transfer
from rumba.post import ac as circuit_response, columns

F_MEASURE = 3.98e6
BLOCK_SWEEP = "dec 20 10k 1g"
NOISE_SWEEP = "dec 10 10k 10meg"
FIT_BAND = (10e3, 30e6)
JOBS = 2

# Levels at mid-scale input (25 uA): node A sits 0.25 V above VMID, node B and VOUT 0.25 V below
A_LEVEL, B_LEVEL, MID_LEVEL = "{vdd/2+0.25}", "{vdd/2-0.25}", "{vdd/2}"

# Each DVCC: the level of Y, each Z output with its level, a pair of Z+ outputs for the shared noise, and
# the cell's ports
DVCCS = {
    "dvcc1": {"y": B_LEVEL, "z": {"zp1": A_LEVEL, "zp2": B_LEVEL, "zn": B_LEVEL}, "pair": ("zp1", "zp2"),
              "ports": "{y} {x} {xs} {zp1} {zp2} {zn} pb pc nb nc block_en block_enb vdd 0 dvcc1"},
    "dvcc2": {"y": A_LEVEL, "z": {"zn": B_LEVEL}, "pair": None,
              "ports": "{y} {x} {xs} {zn} pb pc nb nc block_en block_enb vdd 0 dvcc2"},
}

# Z outputs whose current leaves the pin for a positive X current (Z+) or enters it (Z-), and their names
# in the parameter file
Z_SIGN = {"zp1": 1, "zp2": 1, "zn": -1}
Z_NAMES = {"zp1": "z1", "zp2": "z2", "zn": "zn"}

# The top level's estimated wire loads by net. IIN joins node A through the steering switch, whose
# resistance is negligible beside the wire's reactance at f0, and VMID is the model's ground.
WIRE_NODES = {"a": "a", "iin": "a", "b": "b", "vout": "vout", "x1": "x1", "x2": "x2", "vmid": None}


class BenchError(RuntimeError):
    """A simulation of the bench failed."""


# Decks

def includes(root, *files):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    return "".join(f".include {path}\n" for path in [header, netlist, *(root / name for name in files)])


def passives_deck(root):
    return "* model: passives and the hold cell\n" + includes(root, "benches/fixtures.inc") + f"""
* one rppd of the drawn size and one 51.6 um cap_cmim, each driven at one end
VR rdrive 0 dc {A_LEVEL} ac 0
XR rdrive rfar 0 rppd w=1u l=38.65u
VRFAR rfar 0 {MID_LEVEL}
VC cdrive 0 dc {A_LEVEL} ac 0
XC cdrive cfar cap_cmim w=51.6u l=51.6u
VCFAR cfar 0 {MID_LEVEL}

* hold cell awake, the sensor fixture on IIN, the filter nodes driven at their levels
VDD vdd 0 {{vdd}}
VMID mid 0 {MID_LEVEL}
VTAP tap 0 {MID_LEVEL}
VEN en0 0 {{vdd}}
REN en0 en 1k
VENB enb0 0 0
RENB enb0 enb 1k
VPRE pre0 0 0
RPRE pre0 pre 1k
VPREB preb0 0 {{vdd}}
RPREB preb0 preb 1k
VA a 0 dc {A_LEVEL} ac 0
VB b 0 dc {B_LEVEL} ac 0
VO out 0 dc {B_LEVEL} ac 0
Xhold a b out mid tap iin en enb pre preb vdd 0 hold
Xsensor iin mid mid 0 bench_load

.control
set wr_singlescale
op
let resistance = (v(rdrive) - v(rfar))/(-i(vr))
print resistance > resistance.txt

* wrdata reads "x -y" as one difference, so the currents are written with their own sign
alter vr acmag = 1
alter vc acmag = 1
ac lin 1 {F_MEASURE} {F_MEASURE}
wrdata passives.txt i(vr) i(vc)
alter vr acmag = 0
alter vc acmag = 0

alter va acmag = 1
ac lin 1 {F_MEASURE} {F_MEASURE}
wrdata hold_a.txt i(va)
alter va acmag = 0
alter vb acmag = 1
ac lin 1 {F_MEASURE} {F_MEASURE}
wrdata hold_b.txt i(vb)
alter vb acmag = 0
alter vo acmag = 1
ac lin 1 {F_MEASURE} {F_MEASURE}
wrdata hold_out.txt i(vo)
.endc
.end
"""


def block_supplies(root):
    return f"""VDD vdd 0 {{vdd}}
VREF vref 0 {{vdd}}
VMIRROR vmirror 0 {{vdd}}
.include {root / 'benches' / 'dvcc_block.inc'}
"""


def dvcc_ac_deck(name, root):
    cell = DVCCS[name]
    outputs = list(cell["z"])
    holds = "\n".join(f"V{z} {z} {z}_level dc 0 ac 0\nV{z}_LEVEL {z}_level 0 {level}"
                      for z, level in cell["z"].items())
    main = cell["ports"].format(y="y", x="x", xs="xs", **{z: z for z in outputs})
    copy = cell["ports"].format(y="ycopy", x="xo", xs="xso", **{z: f"{z}_level" for z in outputs})
    z_runs = "\n".join(f"""alter v{z} acmag = 1
ac lin 1 1k 1k
wrdata {name}_{z}_low.txt i(v{z})
ac lin 1 {F_MEASURE} {F_MEASURE}
wrdata {name}_{z}_f0.txt i(v{z})
alter v{z} acmag = 0""" for z in outputs)
    return f"* model: {name} block, AC\n" + includes(root, "benches/fixtures.inc") + block_supplies(root) + f"""
* Y through 100 Ohm, with VYI on the Y pin, XS tied to X through VXS, R on X through VIX
VY y0 0 dc {cell['y']} ac 0
RY y0 yin 100
VYI yin y 0
Xcell {main}
VXS xs x 0
VIX x xr 0
XRX xr block_mid 0 rppd w=1u l=38.65u
IX 0 x dc 0 ac 0

* Z outputs held at their node levels
{holds}

* second copy, loop broken for AC only, reads the X-node capacitance apart from XS; XRP gives the
* admittance of its rppd
VYCOPY ycopy 0 {cell['y']}
VMIDCOPY midcopy 0 {MID_LEVEL}
Xcopy {copy}
LBREAK xo xso 1
CBREAK xso 0 1
IPROBE 0 xo dc 0 ac 0
XRCOPY xo midcopy 0 rppd w=1u l=38.65u
VRP rprobe 0 dc {cell['y']} ac 0
XRP rprobe midcopy 0 rppd w=1u l=38.65u

.control
set wr_singlescale
op

* follower and Z outputs, Y driven
alter vy acmag = 1
ac {BLOCK_SWEEP}
wrdata {name}_closed.txt v(y) v(x) i(vix) i(vxs) i(vyi) {' '.join(f'i(v{z})' for z in outputs)}
alter vy acmag = 0

* X resistance, 1 A into X
alter ix acmag = 1
ac lin 1 1k 1k
wrdata {name}_xres.txt v(x) i(vix) i(vxs)
alter ix acmag = 0

* X node of the copy
alter iprobe acmag = 1
alter vrp acmag = 1
ac lin 1 {F_MEASURE} {F_MEASURE}
wrdata {name}_xcopy.txt v(xo) i(vrp)
alter iprobe acmag = 0
alter vrp acmag = 0

* Z output admittances
{z_runs}
.endc
.end
"""


def dvcc_noise_deck(name, root, resistance):
    cell = DVCCS[name]
    outputs = list(cell["z"])
    holds = [f"V{z} {z} {z}_level 0\nV{z}_LEVEL {z}_level 0 {level}\nH{z} {z}_probe 0 V{z} 1"
             for z, level in cell["z"].items()]
    probes = [("x", "v(x, block_mid)")] + [(z, f"v({z}_probe)") for z in outputs]
    if cell["pair"]:
        first, second = cell["pair"]
        holds.append(f"HPAIR_{first} pair_half 0 V{first} 1\nHPAIR_{second} pair pair_half V{second} 1")
        probes.append(("pair", "v(pair)"))
    runs = []
    for index, (what, output) in enumerate(probes):
        runs += [f"noise {output} vy {NOISE_SWEEP}",
                 f"wrdata {name}_{what}_noise.txt noise{2 * index + 1}.onoise_spectrum"]
    main = cell["ports"].format(y="y", x="x", xs="x", **{z: z for z in outputs})
    newline = "\n"
    return f"* model: {name} block, noise\n" + includes(root, "benches/fixtures.inc") + block_supplies(root) + f"""
* The load on X is a noiseless resistor of the rppd's value, because the model adds R's noise itself.
* The Z currents reach .noise through unit transresistances, and the pair of Z+ outputs through their sum.
VY y 0 dc {cell['y']} ac 0
Xcell {main}
RX x block_mid {resistance:.6g} noisy=0
{newline.join(holds)}

.control
set wr_singlescale
op
{newline.join(runs)}
.endc
.end
"""


def circuit_deck(root):
    return "* model: whole circuit, AC\n" + includes(root, "benches/awake.inc") + """
Xdut iin vout vmid ibias en pre vddd_ok vdd vddd 0 rumba_biquad
IS 0 iin dc 25u ac 1

.control
op
ac dec 40 10k 100meg
let h = v(vout) - v(vmid)
wrdata ac.txt h
.endc
.end
"""


# Runs

def simulate(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    failures = [line.strip() for line in log.read_text().splitlines()
                if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or
                re.search(r"timestep too small|singular matrix", line, re.IGNORECASE)]
    if result.returncode != 0 or failures:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}" + (f", {failures[0]}" if failures else ""))


# Data files

def table(path, vectors, complex_data=True):
    """The frequency and each vector of an ngspice wrdata file written with wr_singlescale."""
    # A single-frequency AC run writes one row
    data = columns(path, 1 + vectors * (2 if complex_data else 1), least_rows=1)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path.name} holds a number that is not finite")
    if not complex_data:
        return data[0], *data[1:]
    return data[0], *(data[1::2] + 1j * data[2::2])


def printed_value(path, name):
    """The number on a `name = number` line, as ngspice's print writes it."""
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(), re.MULTILINE)
    try:
        value = float(match[1])
    except (TypeError, ValueError):
        raise MeasureError(f"{path.name} holds no number for {name}") from None
    if not np.isfinite(value):
        raise MeasureError(f"{path.name} gives {name} as {value}")
    return value


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SCALE.get(match[2], 1.0)


def capacitors(path, subckt, prefix):
    """(name, node, other node, value) of each capacitor in a subcircuit whose name starts with prefix."""
    found, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == subckt
        elif first == ".ends":
            inside = False
        elif inside and first.startswith(prefix) and first[0] == "c":
            if len(words) < 4:
                raise MeasureError(f"{path.name}: {words[0]} has no value")
            found.append((first, words[1].lower(), words[2].lower(), spice_number(words[3])))
    if not found:
        raise MeasureError(f"{path.name}: no capacitor {prefix}* in {subckt}")
    return found


def wire_loads(path):
    loads = {"a": 0.0, "b": 0.0, "vout": 0.0, "x1": 0.0, "x2": 0.0}
    for name, node, other, value in capacitors(path, "rumba_core", "cwire"):
        if other != "vss" or node not in WIRE_NODES:
            raise MeasureError(f"{path.name}: the model has no place for {name} from {node} to {other}")
        if WIRE_NODES[node]:
            loads[WIRE_NODES[node]] += value
    return loads


def adc_load(path):
    found = [value for name, node, other, value in capacitors(path, "bench_load", "cadc_out")
             if {node, other} == {"vout", "vmid"}]
    if len(found) != 1:
        raise MeasureError(f"{path.name}: bench_load has no single CADC_OUT between VOUT and VMID")
    return found[0]


# Figures of the block runs

def omega(freq):
    return 2 * np.pi * freq


def nearest(freq, frequency):
    return int(np.argmin(np.abs(np.log(freq / frequency))))


def passive_figures(folder):
    """R, the rppd's capacitance at one end, C, and the hold cell's loads on A, B and VOUT.

    Each source's current leaves the circuit, so the admittance seen by the circuit is its negative.
    """
    _, current_r, current_c = table(folder / "passives.txt", 2)
    figures = {"r": printed_value(folder / "resistance.txt", "resistance"),
               "r_end_capacitance": float(-current_r[0].imag) / omega(F_MEASURE),
               "c": float(-current_c[0].imag) / omega(F_MEASURE)}
    for node in ("a", "b", "out"):
        _, current = table(folder / f"hold_{node}.txt", 1)
        figures[f"hold_{node}_capacitance"] = float(-current[0].imag) / omega(F_MEASURE)
        figures[f"hold_{node}_resistance"] = 1 / float(-current[0].real)
    return figures


def dvcc_figures(folder, name):
    """alpha, R_X, C_X and C_Y of one DVCC, and beta, r_Z and C_Z of each Z output.

    The current that the Z outputs copy is the X stage's: into R, into the XS gate and into the X node
    itself, whose capacitance comes from the copy with its loop broken.
    """
    outputs = list(DVCCS[name]["z"])
    freq, v_y, v_x, i_r, i_xs, i_y, *i_z = table(folder / f"{name}_closed.txt", 5 + len(outputs))
    s = 1j * omega(freq)
    at_f0 = nearest(freq, F_MEASURE)

    _, v_copy, i_probe = table(folder / f"{name}_xcopy.txt", 2)
    c_node = float(np.imag(1 / v_copy[0] + i_probe[0])) / omega(F_MEASURE)
    c_xs = float(np.imag(-i_xs[at_f0] / v_x[at_f0])) / omega(freq[at_f0])

    _, v_low, i_r_low, i_xs_low = table(folder / f"{name}_xres.txt", 3)
    r_x = float(np.real(-v_low[0] / (i_r_low[0] - i_xs_low[0] - 1)))

    i_x = i_r - i_xs + s * c_node * v_x
    figures = {"alpha": fit_transfer(freq, (v_x + r_x * i_x) / v_y, *FIT_BAND), "r_x": r_x, "c_x": c_node + c_xs,
               "c_y": float(np.imag(i_y[at_f0] / v_y[at_f0])) / omega(freq[at_f0])}
    for output, current in zip(outputs, i_z):
        _, low = table(folder / f"{name}_{output}_low.txt", 1)
        _, high = table(folder / f"{name}_{output}_f0.txt", 1)
        figures[Z_NAMES[output]] = {"beta": fit_transfer(freq, Z_SIGN[output] * current / i_x, *FIT_BAND),
                                    "r_z": 1 / float(-low[0].real),
                                    "c_z": float(-high[0].imag) / omega(F_MEASURE)}
    return figures


def noise_figures(folder, name, figures, resistance):
    """Input voltage noise, X-node noise current and each Z output's own noise, added to figures.

    The X node's voltage noise is the input noise through alpha, and its current reaches every Z output
    through beta. The noise that the two Z+ outputs share beyond that is a noise current in the X stage
    (the X device and its source), which every output copies. What is left of an output's noise is its
    own. With a single Z output the two cannot be told apart, and the X-node current is left at zero.
    """
    spectra = {}
    grid = None
    for what in ["x", *DVCCS[name]["z"], *(["pair"] if DVCCS[name]["pair"] else [])]:
        freq, spectra[what] = table(folder / f"{name}_{what}_noise.txt", 1, complex_data=False)
        if grid is None:
            grid = freq
        elif len(freq) != len(grid) or np.any(freq != grid):
            raise MeasureError(f"{name}_{what}_noise.txt is not on the grid of {name}_x_noise.txt")
    s = 1j * omega(grid)
    load = 1 / resistance + s * figures["c_x"]
    follower = model.Transfer(*figures["alpha"])(s) / (1 + figures["r_x"] * load)
    figures["noise"], figures["noise_corner"] = fit_noise(grid, spectra["x"] / np.abs(follower))
    beta = {output: model.Transfer(*figures[Z_NAMES[output]]["beta"])(s) for output in DVCCS[name]["z"]}
    from_x = np.abs(load * spectra["x"]) ** 2

    x_current = np.zeros(len(grid))
    figures["x_noise"], figures["x_noise_corner"] = 0.0, 0.0
    if DVCCS[name]["pair"]:
        first, second = DVCCS[name]["pair"]
        shared = (spectra["pair"] ** 2 - spectra[first] ** 2 - spectra[second] ** 2) / 2
        x_current = shared / np.real(beta[first] * np.conj(beta[second])) - from_x
        if np.any(x_current <= 0):
            raise MeasureError(f"{name}: its Z+ outputs share less noise than the X node's voltage explains")
        figures["x_noise"], figures["x_noise_corner"] = fit_noise(grid, np.sqrt(x_current))

    for output in DVCCS[name]["z"]:
        own = spectra[output] ** 2 - np.abs(beta[output]) ** 2 * (from_x + x_current)
        if np.any(own <= 0):
            raise MeasureError(f"{name} {output}: the noise copied from X exceeds the output's noise")
        part = figures[Z_NAMES[output]]
        part["noise"], part["noise_corner"] = fit_noise(grid, np.sqrt(own))
    return figures


# Parameter file

PREFIX_OF = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k", 6: "M", 9: "G", 12: "T"}


def with_unit(value, unit):
    exponent = 0 if value == 0 else int(np.floor(np.log10(abs(value)) / 3) * 3)
    exponent = min(max(exponent, -15), 12)
    return f'"{value / 10.0**exponent:.6g} {PREFIX_OF[exponent]}{unit}"'


def with_transfer(fit):
    dc, zeros, poles = fit
    zeros, poles = (", ".join(with_unit(value, "Hz") for value in values) for values in (zeros, poles))
    return f"{{dc = {dc:.7g}, zeros = [{zeros}], poles = [{poles}]}}"


def parameter_text(where, temperature, passives, wires, adc, dvccs):
    lines = [f"# rumba-biquad model at {where}, fitted from block runs by rumba.model_bench",
             "# A transfer is dc·(1 + s/2πz)/(1 + s/2πp) over its zeros z and poles p, in Hz and negative in the",
             "# right half-plane. A noise density is white·sqrt(1 + corner/f).",
             "",
             f"temperature = {with_unit(temperature, 'degC')}",
             "",
             "# R1 to R3 from one rppd of the drawn size, C1 and C2 from one 51.6 um cap_cmim",
             "[passives]",
             *(f"{name} = {with_unit(passives['r'], 'Ohm')}" for name in ("r1", "r2", "r3")),
             *(f"{name} = {with_unit(passives['c'], 'F')}" for name in ("c1", "c2")),
             f"r_end_capacitance = {with_unit(passives['r_end_capacitance'], 'F')}",
             "",
             "# Loads outside the DVCCs: the hold cell awake with the sensor behind it, the ADC, and wiring",
             "[nodes]",
             f"a_capacitance = {with_unit(passives['hold_a_capacitance'] + wires['a'], 'F')}",
             f"a_resistance = {with_unit(passives['hold_a_resistance'], 'Ohm')}",
             f"b_capacitance = {with_unit(passives['hold_b_capacitance'] + wires['b'], 'F')}",
             f"b_resistance = {with_unit(passives['hold_b_resistance'], 'Ohm')}",
             f"vout_capacitance = {with_unit(passives['hold_out_capacitance'] + wires['vout'], 'F')}",
             f"vout_resistance = {with_unit(passives['hold_out_resistance'], 'Ohm')}",
             f"adc_capacitance = {with_unit(adc, 'F')}",
             f"x1_capacitance = {with_unit(wires['x1'], 'F')}",
             f"x2_capacitance = {with_unit(wires['x2'], 'F')}"]
    for name, figures in dvccs.items():
        lines += ["",
                  f"[{name}]",
                  f"alpha = {with_transfer(figures['alpha'])}",
                  f"r_x = {with_unit(figures['r_x'], 'Ohm')}",
                  f"c_x = {with_unit(figures['c_x'], 'F')}",
                  f"c_y = {with_unit(figures['c_y'], 'F')}",
                  f"noise = {with_unit(figures['noise'], 'V/rtHz')}",
                  f"noise_corner = {with_unit(figures['noise_corner'], 'Hz')}",
                  f"x_noise = {with_unit(figures['x_noise'], 'A/rtHz')}",
                  f"x_noise_corner = {with_unit(figures['x_noise_corner'], 'Hz')}"]
        for output in DVCCS[name]["z"]:
            part = figures[Z_NAMES[output]]
            lines += ["",
                      f"[{name}.{Z_NAMES[output]}]",
                      f"beta = {with_transfer(part['beta'])}",
                      f"r_z = {with_unit(part['r_z'], 'Ohm')}",
                      f"c_z = {with_unit(part['c_z'], 'F')}",
                      f"noise = {with_unit(part['noise'], 'A/rtHz')}",
                      f"noise_corner = {with_unit(part['noise_corner'], 'Hz')}"]
    return "\n".join(lines) + "\n"


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path.cwd()
    corner, supply, temperature = (os.environ.get(f"SIGNOFF_{name}") for name in ("CORNER", "VDD", "TEMP"))
    if corner is None or supply is None or temperature is None:
        print("error: model: SIGNOFF_CORNER, SIGNOFF_VDD and SIGNOFF_TEMP must be set", file=sys.stderr)
        return 1
    try:
        temperature = float(temperature)

        simulate(folder, "passives", passives_deck(root))
        passives = passive_figures(folder)
        decks = {"circuit": circuit_deck(root)}
        for name in DVCCS:
            decks[f"{name}_ac"] = dvcc_ac_deck(name, root)
            decks[f"{name}_noise"] = dvcc_noise_deck(name, root, passives["r"])
        with ThreadPoolExecutor(JOBS) as pool:
            list(pool.map(lambda deck: simulate(folder, *deck), decks.items()))

        dvccs = {name: noise_figures(folder, name, dvcc_figures(folder, name), passives["r"]) for name in DVCCS}
        wires = wire_loads(root / "cells" / "rumba_biquad.spice")
        adc = adc_load(root / "benches" / "fixtures.inc")
        path = folder / "model_params.toml"
        path.write_text(parameter_text(f"{corner}, {supply} V, {temperature:g} C", temperature, passives, wires, adc,
                                       dvccs))
        predicted = model.figures(model.load(path))
        transistors = circuit_response(folder)
    except (OSError, ValueError, BenchError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        return 1

    print(f"f0_error_pct = {abs(predicted['f0_mhz'] / transistors['f0_mhz'] - 1) * 100:.4g}")
    print(f"model_f0_mhz = {predicted['f0_mhz']:.6g}")
    print(f"model_q = {predicted['q']:.6g}")
    print(f"model_vn_uvrms = {predicted['vn_uvrms']:.6g}")
    print(f"f0_mhz = {transistors['f0_mhz']:.6g}")
    print(f"q = {transistors['q']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Figures from the data files that the benches write; run as `python3 -m rumba.post BENCH`."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from rumba.measure import (MeasureError, falling_edge, filter_pole_pair, passband_gain, rising_edge, settling_time,
                           thd_db, worst)

F0_NOMINAL = 3.979e6
THD_FREQUENCY = 500e3
THD_PERIODS = 4
WAKE_CASES = {"50u": 50e-6, "1u": 1e-6}


def columns(path, count, least_rows=2):
    """The numeric columns of an ngspice wrdata file, which must have exactly `count` of them."""
    if not path.exists():
        raise MeasureError(f"{path.name} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} is not a table of numbers: {error}") from None
    if data.shape[0] < least_rows or data.shape[1] != count:
        raise MeasureError(f"{path.name} has {data.shape[1]} columns and {data.shape[0]} rows, not {count} columns")
    return data.T


def ac(folder):
    freq, real, imag = columns(folder / "ac.txt", 3)
    response = real + 1j * imag
    f0, q, fp, _ = filter_pole_pair(freq, response, F0_NOMINAL)
    gain = -passband_gain(freq, response, f0)
    return {"f0_mhz": f0 / 1e6, "q": q, "fp_mhz": fp / 1e6, "gain_kohm": gain / 1e3}


def device_noise(entries):
    """Each device's output noise once, from the (name, value) pairs of ngspice's noise summary.

    ngspice lists a device's total and then its parts, named as the total followed by "_" or a space
    (xm1.nsg13_hv_nmos_idid, xr1.nr1_body thermal noise). A part is dropped where its device's total is
    listed. Where no total is listed the parts stay, and their root sum square is the device's total.
    """
    names = {name for name, _ in entries}
    devices = []
    for name, value in entries:
        cuts = [index for index, character in enumerate(name) if character in "_ " and index > 0]
        if not any(name[:index] in names for index in cuts):
            devices.append((name, value))
    return devices


def noise(folder):
    path = folder / "noise.txt"
    if not path.exists():
        raise MeasureError("noise.txt is missing")
    total, entries = None, []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S.*?)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else None
        except ValueError:
            value = None
        if value is None:
            raise MeasureError(f"noise.txt line {number} is not a name and a number: {line.strip()!r}")
        if match[1] == "onoise_total":
            total = value
        elif match[1].startswith("onoise_total_"):
            entries.append((match[1][len("onoise_total_"):], value))
    if total is None:
        raise MeasureError("noise.txt holds no onoise_total")
    bias = [value for name, value in device_noise(entries) if ".xbias." in name]
    if not bias:
        raise MeasureError("noise.txt names no device of the bias cell")
    return {"vn_uvrms": total * 1e6, "vn_bias_uvrms": float(np.sqrt(np.sum(np.square(bias)))) * 1e6}


def thd(folder):
    time, signal = columns(folder / "thd.txt", 2)
    return {"thd_db": thd_db(time, signal, THD_FREQUENCY, THD_PERIODS)}


def pd_edges(time, pd):
    """Times at which PD rises and falls, each list in order."""
    high = pd > 0.5 * pd.max()
    rises = time[np.flatnonzero(~high[:-1] & high[1:]) + 1]
    falls = time[np.flatnonzero(high[:-1] & ~high[1:]) + 1]
    return rises, falls


def pd_fall(time, pd):
    """Time at which PD falls; it must fall exactly once in the record."""
    _, falls = pd_edges(time, pd)
    if len(falls) != 1:
        raise MeasureError(f"PD falls {len(falls)} times in the record, not once")
    return falls[0]


def wake(folder):
    """Each input case has its own macro; both wake from the same PD edge and share READY."""
    figures, settled, finals = {}, {}, {}
    for name in WAKE_CASES:
        time, pd, output, ready, current = columns(folder / f"wake_{name}.txt", 5)
        start = pd_fall(time, pd)
        settled[name] = settling_time(time, output, start)
        ready_rise = rising_edge(time, ready, 0.5 * ready.max(), after=start)
        figures[f"ready_margin_{name}_us"] = (ready_rise - start - settled[name]) * 1e6
        figures[f"t_wake_{name}_us"] = settled[name] * 1e6
        finals[name] = output[-1]
        if name == "50u":
            tail = time >= time[-1] - 0.5e-6
            figures["idd_ma"] = float(np.mean(current[tail])) * 1e3
    high, low = WAKE_CASES["50u"], WAKE_CASES["1u"]
    figures["gain_kohm"] = -(finals["50u"] - finals["1u"]) / (high - low) / 1e3
    figures["t_wake_us"] = worst([settled[name] for name in WAKE_CASES]) * 1e6
    figures["ready_margin_us"] = worst([figures[f"ready_margin_{name}_us"] for name in WAKE_CASES], largest=False)
    return figures


def powerup(folder):
    """Wake after a supply ramp: VOUT must settle before READY, with VMID already at mid-rail."""
    time, pd, output, ready, vmid, vdd = columns(folder / "powerup.txt", 6)
    start = pd_fall(time, pd)
    settled = settling_time(time, output, start)
    ready_rise = rising_edge(time, ready, 0.5 * ready.max(), after=start)
    at_ready = np.searchsorted(time, ready_rise)
    return {"t_wake_us": settled * 1e6, "ready_margin_us": (ready_rise - start - settled) * 1e6,
            "vmid_error_mv": (vmid[at_ready] - vdd[-1] / 2) * 1e3}


def wake_part(time, output, ready, start, end):
    """Wake time and READY margin of a wake that starts at `start`, read from the record up to `end`."""
    part = time <= end
    settled = settling_time(time[part], output[part], start)
    ready_rise = rising_edge(time[part], ready[part], 0.5 * ready.max(), after=start)
    return settled, ready_rise - start - settled


def supply(folder):
    """Two wakes in one record: after VDDD came up late, and after a VDDD dropout with PD low.

    The first starts when PD falls and is read up to the moment VDDD starts to drop, the second
    starts when VDDD is back at half its level and is read to the end.
    """
    time, vddd, pd, output, ready = columns(folder / "supply.txt", 5)
    late = pd_fall(time, pd)
    try:
        drop = falling_edge(time, vddd, 0.95 * vddd.max(), after=late)
    except MeasureError:
        raise MeasureError("VDDD does not drop after PD falls") from None
    try:
        back = rising_edge(time, vddd, 0.5 * vddd.max(), after=drop)
    except MeasureError:
        raise MeasureError("VDDD does not come back after its dropout") from None
    figures = {}
    for name, start, end in (("late", late, drop), ("dropout", back, time[-1])):
        settled, margin = wake_part(time, output, ready, start, end)
        figures[f"t_wake_{name}_us"] = settled * 1e6
        figures[f"ready_margin_{name}_us"] = margin * 1e6
    return figures


SECOND_WAKES = ("pulse", "off")


def second_wake(folder):
    """Three wakes in one record: the first from the power-down operating point, then one after a
    short PD pulse while awake and one after a longer power-down. Each later wake is read from PD's
    fall up to the last point before PD rises again, or to the end of the record.
    """
    figures, margins = {}, []
    for name in WAKE_CASES:
        time, pd, output, ready = columns(folder / f"second_wake_{name}.txt", 4)
        rises, falls = pd_edges(time, pd)
        if len(falls) != 3 or len(rises) != 2:
            raise MeasureError(f"PD falls {len(falls)} times and rises {len(rises)} times, not 3 and 2")
        before_rise = time[np.searchsorted(time, rises[1]) - 1]
        for case, start, end in zip(SECOND_WAKES, falls[1:], (before_rise, time[-1])):
            settled, margin = wake_part(time, output, ready, start, end)
            figures[f"t_wake_{case}_{name}_us"] = settled * 1e6
            figures[f"ready_margin_{case}_{name}_us"] = margin * 1e6
            margins.append(margin)
    figures["ready_margin_us"] = worst(margins, largest=False) * 1e6
    figures["t_wake_us"] = worst([figures[f"t_wake_{case}_{name}_us"] for case in SECOND_WAKES
                                  for name in WAKE_CASES])
    return figures


BENCHES = {"ac": ac, "noise": noise, "thd": thd, "wake": wake, "powerup": powerup, "supply": supply,
           "second_wake": second_wake}


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m rumba.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"error: {arguments[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

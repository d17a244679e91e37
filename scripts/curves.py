#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIG = Path("curves/channel.toml")
CORNERS = ("tt", "slow", "fast")
COLORS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
TARGETS = (1, 10, 100, 300)
BAND_MV = 10


class CurveError(Exception):
    pass


# READING THE RUNS
def read_table(path):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})")
    if len(lines) < 2:
        raise CurveError(f"{path}: no data rows")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise CurveError(f"{path}: a data row is not numeric")
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise CurveError(f"{path}: {len(names)} names in the header, rows of another width")
    if not np.all(np.isfinite(rows)):
        raise CurveError(f"{path}: a value is not finite")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise CurveError(f"{path}: no column {name}")
    return table[name]


def load(path, *names):
    table = read_table(path)
    return [column(table, name, path) for name in names]


def run_dir(runs, bench, corner):
    return runs / bench / "spec" / bench / corner


def read_config():
    try:
        config = tomllib.loads(CONFIG.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CurveError(f"{CONFIG}: cannot be read ({error})")
    extracted = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    schematic = [name for name in config["library"]["cells"] if name not in extracted]
    vdd = {corner["name"]: corner["vdd"] for corner in config["corner"]}
    return extracted, schematic, vdd


def read_gain(runs):
    folder = run_dir(runs, "gain", "tt")
    path = folder / "gain_points.txt"
    tunes, cutoffs, valid = load(path, "vt_v", "fl_hz", "valid")
    if len(tunes) != len(TARGETS):
        raise CurveError(f"{path}: {len(tunes)} tunes, expected {len(TARGETS)}")
    curves = []
    for target, tune, cutoff, ok in zip(TARGETS, tunes, cutoffs, valid):
        if ok != 1:
            raise CurveError(f"{path}: no valid band at the {target} Hz tune")
        frequency, gain = load(folder / f"gain_{target}.txt", "frequency", "g")
        curves.append((target, tune, cutoff, frequency, gain))
    return curves


def read_noise(runs):
    data = {}
    for corner in CORNERS:
        folder = run_dir(runs, "noise", corner)
        frequency, density = load(folder / "noise.txt", "frequency", "inoise_spectrum")
        (cutoff,) = load(folder / "noise_point.txt", "fl_hz")
        data[corner] = (frequency, density, cutoff[0])
    return data


def crossing(time, signal, level, rising):
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    if len(edges) == 0:
        return None
    index = edges[0]
    share = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + share * (time[index + 1] - time[index])


def read_wake(runs, vdd):
    data = {}
    for corner in CORNERS:
        folder = run_dir(runs, "wake", corner)
        path = folder / "wake.txt"
        time, out, enable, rst = load(path, "time", "out_v", "en_v", "rst_v")
        (steady,) = load(folder / "wake_steady.txt", "out_v")
        (cutoff,) = load(folder / "wake_steady.txt", "fl_hz")
        half = vdd[corner] / 2
        enabled = crossing(time, enable, half, rising=True)
        released = crossing(time, rst, half, rising=False)
        if enabled is None or released is None:
            raise CurveError(f"{path}: no enable edge or no release in the record")
        time = time - enabled
        error = np.abs(out - steady[0])
        outside = np.flatnonzero((error > BAND_MV * 1e-3) & (time > 0))
        if len(outside) == 0 or outside[-1] + 1 >= len(time):
            raise CurveError(f"{path}: out is never outside or never inside the {BAND_MV} mV band after enable")
        entered = time[outside[-1] + 1]
        departure = np.max(error[time >= 1e-3])
        data[corner] = (time, out, steady[0], cutoff[0], released - enabled, entered, departure)
    return data


def spare_fallbacks(path, count):
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot be read ({error.strerror})")
    marks = {}
    done = None
    for index, line in enumerate(lines):
        text = line.strip().strip('"')
        match = re.fullmatch(r"spare point (\d+)", text)
        if match:
            marks[int(match.group(1))] = index
        elif text == "spare sweep done":
            done = index
    if done is None or sorted(marks) != list(range(count)):
        raise CurveError(f"{path}: the spare sweep's {count} point marks are not all there")
    bounds = [marks[point] for point in range(count)] + [done]
    return np.array([any("Transient op started" in line for line in lines[bounds[point]:bounds[point + 1]])
                     for point in range(count)])


def read_tuning(runs):
    data = {}
    for corner in CORNERS:
        folder = run_dir(runs, "tuning", corner)
        spare_tunes, spare_cutoffs = load(folder / "tuning_spare.txt", "vt_v", "fl_hz")
        fallback = spare_fallbacks(folder / "run.log", len(spare_tunes))
        if fallback.all():
            raise CurveError(f"{folder / 'run.log'}: every spare point took the transient fallback")
        spare_cutoffs = np.where(fallback, np.nan, spare_cutoffs)
        path = folder / "tuning_channel.txt"
        tunes, cutoffs, valid = load(path, "vt_v", "fl_hz", "valid")
        if len(tunes) != len(TARGETS):
            raise CurveError(f"{path}: {len(tunes)} tunes, expected {len(TARGETS)}")
        for target, ok in zip(TARGETS, valid):
            if ok != 1:
                raise CurveError(f"{path}: no valid band at the {target} Hz tune")
        data[corner] = (spare_tunes, spare_cutoffs, tunes, cutoffs)
    return data


# FIGURES
def figure():
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt.figure(figsize=(6.4, 4.2), dpi=100)


def save(fig, path, description):
    fig.tight_layout()
    fig.savefig(path, dpi=100, metadata={"Software": "scripts/curves.py", "Description": description})
    plt.close(fig)


def draw_gain(curves, path, description):
    fig = figure()
    axes = fig.add_subplot()
    for target, tune, cutoff, frequency, gain in curves:
        keep = frequency >= 0.1
        axes.semilogx(frequency[keep], gain[keep], label=f"tt, fL {cutoff:.3g} Hz (vt {tune:.3f} V)")
    axes.set_xlim(0.1, 1e5)
    axes.set_ylim(-10, 45)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, out over in - inref (dB)")
    axes.set_title("Channel gain at four tunes, tt")
    axes.legend(loc="lower center")
    save(fig, path, description)


def draw_noise(data, path, description):
    fig = figure()
    axes = fig.add_subplot()
    for corner, (frequency, density, cutoff) in data.items():
        axes.loglog(frequency, density * 1e9, color=COLORS[corner], label=f"{corner}, fL {cutoff:.3g} Hz")
    axes.set_xlim(0.1, 2e4)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input-referred noise (nV/\u221aHz)")
    axes.set_title("Input-referred noise, inputs AC-grounded, fL at 1 Hz")
    axes.legend()
    save(fig, path, description)


def draw_wake(data, path, description):
    fig = figure()
    whole, zoom = fig.subplots(2, 1)
    for corner, (time, out, steady, cutoff, pulse, entered, departure) in data.items():
        label = f"{corner}, release at {pulse * 1e6:.0f} us"
        window = (time >= -0.2e-3) & (time <= 2e-3)
        whole.plot(time[window] * 1e3, out[window], color=COLORS[corner], label=label)
        whole.axvline(pulse * 1e3, color=COLORS[corner], linestyle=":")
        late = time >= 1e-3
        zoom.plot(time[late] * 1e3, (out[late] - steady) * 1e3, color=COLORS[corner], label=corner)
    whole.axvline(0, color="grey", linestyle=":")
    whole.set_xlim(-0.2, 2)
    whole.set_xlabel("time after enable (ms)")
    whole.set_ylabel("out (V)")
    whole.set_title("Wake from en low, fL at 100 Hz")
    whole.legend(loc="upper right")
    for edge in (-BAND_MV, BAND_MV):
        zoom.axhline(edge, color="grey", linestyle="--")
    zoom.set_xlim(1, time[-1] * 1e3)
    zoom.set_ylim(-1.2 * BAND_MV, 1.2 * BAND_MV)
    zoom.set_xlabel("time after enable (ms)")
    zoom.set_ylabel("out - settled value (mV)")
    zoom.legend(loc="upper right", ncols=3)
    save(fig, path, description)


def draw_tuning(data, path, description):
    fig = figure()
    axes = fig.add_subplot()
    for corner, (spare_tunes, spare_cutoffs, tunes, cutoffs) in data.items():
        axes.semilogy(spare_tunes, spare_cutoffs, color=COLORS[corner], label=f"{corner}, spare pseudo-resistor")
        axes.semilogy(tunes, cutoffs, "o", color=COLORS[corner], label=f"{corner}, channel, settled")
    axes.set_xlabel("vt = vtune_n = vdd - vtune_p (V)")
    axes.set_ylabel("low cutoff fL (Hz)")
    axes.set_title("Low cutoff against tune voltage")
    axes.legend(ncols=2)
    save(fig, path, description)


# FIGURES READ OFF THE DATA
def density_at(frequency, density, point):
    return np.exp(np.interp(np.log(point), np.log(frequency), np.log(density)))


def describe(bench, corners, extracted, schematic, runs):
    return (f"make curves, {CONFIG}, bench {bench}, {'corner' if len(corners) == 1 else 'corners'} {', '.join(corners)}, "
            f"runs in {runs / bench}; "
            f"extracted {', '.join(extracted)}, schematics of {', '.join(schematic)}")


def main():
    parser = argparse.ArgumentParser(description="Draws the channel's curves from the runs of make curves.")
    parser.add_argument("--runs", type=Path, default=Path("build/curves"))
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args()

    # Every file is read before anything is drawn, so a missing run leaves no partial figure.
    try:
        extracted, schematic, vdd = read_config()
        gain = read_gain(args.runs)
        noise = read_noise(args.runs)
        wake = read_wake(args.runs, vdd)
        tuning = read_tuning(args.runs)
    except CurveError as error:
        print(f"curves: {error}; no figure drawn", file=sys.stderr)
        return 1

    jobs = [
        ("gain.png", "gain", ["tt"], draw_gain, gain),
        ("noise.png", "noise", CORNERS, draw_noise, noise),
        ("wake.png", "wake", CORNERS, draw_wake, wake),
        ("tuning.png", "tuning", CORNERS, draw_tuning, tuning),
    ]
    for name, bench, corners, draw, data in jobs:
        description = describe(bench, corners, extracted, schematic, args.runs)
        draw(data, args.doc / name, f"Generated by scripts/curves.py from {description}")
        print(f"{args.doc / name}: {description}")

    for target, tune, cutoff, frequency, gain_db in gain:
        print(f"  gain, {target} Hz tune: vt {tune:.4f} V, fL {cutoff:.4g} Hz, peak {gain_db.max():.2f} dB")
    for corner, (frequency, density, cutoff) in noise.items():
        band = (frequency >= 10) & (frequency <= 5e3)
        total = np.sqrt(np.trapezoid(density[band] ** 2, frequency[band])) * 1e6
        print(f"  noise, {corner}: fL {cutoff:.3g} Hz, {density_at(frequency, density, 1e3) * 1e9:.1f} nV/rtHz at 1 kHz, "
              f"{density_at(frequency, density, 10) * 1e9:.0f} nV/rtHz at 10 Hz, {total:.2f} uVrms from 10 Hz to 5 kHz")
    for corner, (time, out, steady, cutoff, pulse, entered, departure) in wake.items():
        print(f"  wake, {corner}: fL {cutoff:.3g} Hz, release {pulse * 1e6:.0f} us after enable, settled out {steady:.4f} V, "
              f"within {BAND_MV} mV from {entered * 1e3:.3f} ms on, departure from 1 ms {departure * 1e3:.2f} mV")
    for corner, (spare_tunes, spare_cutoffs, tunes, cutoffs) in tuning.items():
        points = ", ".join(f"{cutoff:.3g} Hz at {tune:.3f} V" for tune, cutoff in zip(tunes, cutoffs))
        converged = np.isfinite(spare_cutoffs)
        left_out = spare_tunes[~converged]
        fallbacks = ""
        if len(left_out):
            fallbacks = f", {len(left_out)} of {len(spare_tunes)} points left out (vt {left_out.min():.3f} to {left_out.max():.3f} V)"
        print(f"  tuning, {corner}: spare {np.nanmin(spare_cutoffs):.3g} to {np.nanmax(spare_cutoffs):.4g} Hz "
              f"in DC{fallbacks}; channel {points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import datetime
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from model.bench import chain, load, spectrum
from model.blocks import ROOT, SimulationError, need, simulate, table
from model.channel import Channel, Release

CORNERS = ("tt", "slow", "fast")
RECORDS = ROOT / "doc" / "records"


# RUN CONTEXT
def ngspice_init(runs):
    """An ngspice start file that loads the kit's OSDI models and finds the project's scripts."""
    folder = Path(runs).resolve() / "spiceinit"
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    models = [osdi / f"{name}.osdi" for name in ("mosvar", "psp103", "psp103_nqs", "r3_cmc")]
    missing = [str(model) for model in models if not model.is_file()]
    if missing:
        raise SimulationError(f"missing {', '.join(missing)}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def provenance(runs):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "model", "benches", "ip", "layout"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    state = f"commit {commit or 'unknown'}" + (" with uncommitted changes to the model, benches or circuits" if dirty else "")
    return (f"Made on {datetime.date.today().isoformat()} from {state} by the model, with parameters from "
            f"the block decks of the model bench at tt, slow and fast (`signoff sim signoff/neuroamp.toml model`, "
            f"run folders in `{Path(runs).relative_to(ROOT) if Path(runs).is_relative_to(ROOT) else runs}`): "
            f"extracted ota, pseudores and caparray, schematics of leakcomp, bias and wake.")


def corner_folder(runs, corner):
    return Path(runs) / "spec" / "model" / corner


def write(name, title, lines, runs, failures):
    RECORDS.mkdir(parents=True, exist_ok=True)
    text = [f"# {title}", "", provenance(runs), ""] + lines
    if failures:
        text += ["", "## Failures", ""] + [f"- {failure}" for failure in failures]
    (RECORDS / f"{name}.md").write_text("\n".join(text) + "\n")
    print(f"wrote {RECORDS / f'{name}.md'}" + (f", {len(failures)} failure(s)" if failures else ""))


def tune_table(folder, header, netlist):
    """Small-signal conductance of the xn chain against the tune voltage."""
    figures, work = simulate("tuning", folder, header, netlist)
    points = re.findall(r"^tuning point (\S+) (\S+)\s*$", (work / "run.log").read_text(), flags=re.MULTILINE)
    if len(points) != 61:
        raise SimulationError(f"tuning: read {len(points)} of 61 points")
    data = np.array([[float(vt), float(conductance)] for vt, conductance in points])
    if np.any(data[:, 1] <= 0):
        raise SimulationError("tuning: a conductance is not positive")
    return data[:, 0], data[:, 1]


def tune_for(cutoff, c2, tune, conductance):
    """Tune voltage whose conductance puts 1/(2 pi R C2) at the cutoff, from the sweep."""
    target = 2 * np.pi * cutoff * c2
    if not conductance[0] < target < conductance[-1]:
        raise ValueError(f"{cutoff:g} Hz lies outside the tune range")
    return float(np.interp(np.log(target), np.log(conductance), tune))


def at_tune(model, folder, header, netlist, vt, inet):
    """The model with both chains taken from a pseudores run at this tune."""
    figures, work = simulate("pseudores", folder, header, netlist, {"vt": vt})
    gp, = need(figures, "gp_ps", deck="pseudores")
    chain_n = chain(work)
    return Channel(c1=model.c1, c2=model.c2, amplifier=model.amplifier, gn=chain_n.conductance(inet), gp=gp * 1e-12,
                   inputs=model.inputs, chain_n=chain_n.noise, chain_p=spectrum(work / "noise_p.dat"),
                   temperature=model.temperature)


# LINEARITY
def harmonics(wave, count=9):
    spectrum_ = np.fft.rfft(wave) / wave.size * 2
    return np.abs(spectrum_[1:count + 1])


def thd(model, transfer, chain_n, amplitude, frequency=1e3, points=512):
    """THD of out at this peak amplitude around the OTA's mid output, in percent.

    Two errors add to the ideal tone. The OTA needs the input that its static transfer gives
    for each output level, and the loop leaves that input on xn, which puts it on out divided
    by the feedback factor. At 1 kHz the Miller capacitors also hold the output stage locally,
    so this static share overstates the amplifier's distortion inside the swing; near a rail
    it shows where the output stage runs out. The xn chain's current departs
    from its small-signal line, and C2 carries the departure, so each harmonic h of it puts
    I_h / (j h w C2) on out. out cannot pass the levels that the OTA's static transfer reaches.
    """
    drive, output = transfer[:, 0], transfer[:, 1]
    output, unique = np.unique(output, return_index=True)
    drive = drive[unique]
    middle = 0.5 * (output.min() + output.max())
    beta = model.c2 / (model.c1 + model.c2 + model.amplifier.cin)

    phase = 2 * np.pi * np.arange(points) / points
    ideal = amplitude * np.sin(phase)
    needed = np.interp(middle + ideal, output, drive) - np.interp(middle, output, drive)
    amplifier_error = -needed / beta

    across = -ideal
    order = np.argsort(chain_n.across)
    current = np.interp(across, chain_n.across[order], chain_n.current[order])
    small = chain_n.conductance(float(np.interp(0.0, chain_n.across[order], chain_n.current[order])))
    excess = np.fft.rfft(current - small * across)
    index = np.arange(excess.size)
    index[0] = 1
    chain_error = np.fft.irfft(excess / (1j * index * 2 * np.pi * frequency * model.c2), n=points)
    chain_error -= chain_error.mean()

    out = np.clip(middle + ideal + amplifier_error + chain_error, output.min(), output.max())
    levels = harmonics(out - out.mean())
    return 100 * float(np.sqrt(np.sum(levels[1:] ** 2)) / levels[0])


def linearity(runs):
    amplitudes = np.round(np.arange(0.1, 1.01, 0.1), 2)
    rows, failures = {}, []
    for corner in CORNERS:
        try:
            folder = corner_folder(runs, corner)
            _, model, _ = load(folder)
            transfer = table(folder / "ota" / "transfer.dat", 3)[:, 1:]
            chain_n = chain(folder / "pseudores")
            rows[corner] = [thd(model, transfer, chain_n, vpp / 2) for vpp in amplitudes]
        except (SimulationError, ValueError, KeyError) as error:
            failures.append(f"{corner}: {error}")
    lines = ["THD of a 1 kHz tone against its output amplitude, fL at 1 Hz, 10 pF load, harmonics 2 to 9.", "",
             "| output (Vpp) | " + " | ".join(f"{corner} (%)" for corner in rows) + " |",
             "|---|" + "---|" * len(rows)]
    for index, vpp in enumerate(amplitudes):
        lines.append(f"| {vpp:.1f} | " + " | ".join(f"{rows[corner][index]:.3g}" for corner in rows) + " |")
    write("linearity", "THD against output amplitude", lines, runs, failures)
    return failures


# SPECTRA
def spectra(runs):
    frequency = np.array([0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100, 200, 500, 1e3, 2e3, 5e3, 1e4, 2e4])
    lines, failures = [], []
    for corner in CORNERS:
        try:
            folder = corner_folder(runs, corner)
            parameters, model, _ = load(folder)
            header, netlist = folder / "header.spice", folder / "cells.spice"
            tune, conductance = tune_table(folder / "records", header, netlist)
            inet = parameters["inputs.inet_xn_pa"] * 1e-12
            columns, totals, tunes = [], [], []
            for cutoff in (1, 10, 100):
                vt = tune_for(cutoff, model.c2, tune, conductance)
                tuned = at_tune(model, folder / "records" / f"fl_{cutoff}hz", header, netlist, vt, inet)
                columns.append(tuned.noise_density(frequency) * 1e9)
                totals.append(tuned.integrated_noise() * 1e6)
                tunes.append(vt)
            measured = spectrum(folder / "channel" / "noise.dat")
            columns.append(measured.at(frequency) * 1e9)
            totals.append(parameters["channel.vn_uvrms"])
            tunes.append(parameters["channel.vt_v"])
            lines += [f"## {corner}", "",
                      "| frequency (Hz) | model, fL 1 Hz | model, fL 10 Hz | model, fL 100 Hz | channel, fL 1 Hz |",
                      "|---|---|---|---|---|",
                      "| vt (V) | " + " | ".join(f"{vt:.3f}" for vt in tunes) + " |"]
            for index, f in enumerate(frequency):
                lines.append(f"| {f:g} | " + " | ".join(f"{column[index]:.3g}" for column in columns) + " |")
            lines += ["| 10 Hz to 5 kHz (uVrms) | " + " | ".join(f"{total:.2f}" for total in totals) + " |", ""]
        except (SimulationError, ValueError, KeyError) as error:
            failures.append(f"{corner}: {error}")
    lines.insert(0, "Input-referred noise density (nV/sqrt(Hz)) with the inputs AC-grounded, from the model at three "
                    "tunes, and the channel's own .noise at its 1 Hz tune (model bench's channel deck, transistors). "
                    "The model's tunes come from the xn chain's conductance against vt at zero current, and its "
                    "chains carry the block decks' net input current.\n")
    write("spectra", "Input-referred noise spectra", lines, runs, failures)
    return failures


# TUNING
def tuning(runs):
    lines, failures = [], []
    for corner in CORNERS:
        try:
            folder = corner_folder(runs, corner)
            _, model, _ = load(folder)
            tune, conductance = tune_table(folder / "records", folder / "header.spice", folder / "cells.spice")
            lines += [f"## {corner}", "", "| vt (V) | R of one chain (Ohm) | fL (Hz) |", "|---|---|---|"]
            for vt, g in zip(tune[::2], conductance[::2]):
                tuned = Channel(model.c1, model.c2, model.amplifier, g, g, model.inputs, model.chain_n,
                                model.chain_p, model.temperature)
                try:
                    _, fl, _ = tuned.band(low=1e-3)
                    cutoff = f"{fl:.3g}"
                except ValueError:
                    cutoff = "no band"
                lines.append(f"| {vt:.3f} | {1 / g:.3g} | {cutoff} |")
            for cutoff in (1, 300):
                lines.append(f"\nfL = {cutoff} Hz at vt = {tune_for(cutoff, model.c2, tune, conductance):.3f} V.")
            lines.append("")
        except (SimulationError, ValueError, KeyError) as error:
            failures.append(f"{corner}: {error}")
    lines.insert(0, "fL against the tune voltage (vtune_n = vt, vtune_p = vdd - vt), from each chain's small-signal "
                    "conductance at zero current. The net input current is left out here, so the lowest fL reads "
                    "below what the channel reaches.\n")
    write("tuning", "Low cutoff against the tune voltage", lines, runs, failures)
    return failures


# DUTY CYCLE
ELECTRODE = {"rspread": 10e3, "cdl": 2e-9, "rct": 100e6}


def duty(runs, cycles=100, awake=10e-3, asleep=90e-3):
    """Residue after each wake over a hundred cycles, fL at 100 Hz.

    en low holds xn and xp at vref and shorts both C2, so every wake starts the channel from
    the same state and the release leaves the same residue. The one state carried from cycle to
    cycle is the recording electrode's: each wake moves xn by the OTA's offset while the reset
    gates still hold the loop, and C1 shares that step with the electrode's double layer, which
    relaxes through its charge-transfer resistance with Rct (C1 + Cdl). After release the
    channel passes that relaxation through its high-pass at fL, about tau_n dv/dt times C1/C2.
    """
    lines, failures = [], []
    for corner in CORNERS:
        try:
            parameters, model, release = load(corner_folder(runs, corner))
            offset = parameters["ota.offset_mv"] * 1e-3
            share = model.c1 / (model.c1 + ELECTRODE["cdl"])
            tau_e = ELECTRODE["rct"] * (model.c1 + ELECTRODE["cdl"])
            tau_n = release.c2 / release.gn
            window = np.linspace(1e-3, awake, 200)
            base = np.abs(release.departure(window))
            sigma3 = 3 * release.sampled_sigma()

            pin, worst = 0.0, []
            for cycle in range(cycles):
                pin += offset * share
                slope = -pin / tau_e * np.exp(-window / tau_e)
                electrode = model.c1 / model.c2 * tau_n * np.abs(slope)
                worst.append(float(np.max(base + electrode)) + sigma3)
                pin *= np.exp(-awake / tau_e)
                pin -= offset * share
                pin *= np.exp(-asleep / tau_e)
            worst = np.array(worst) * 1e3
            lines += [f"| {corner} | {worst[0]:.3f} | {worst[1]:.3f} | {worst[9]:.3f} | {worst[-1]:.3f} | "
                      f"{worst.max():.3f} | {release.residue(stop=awake) * 1e3:.3f} |"]
        except (SimulationError, ValueError, KeyError) as error:
            failures.append(f"{corner}: {error}")
    lines = [f"Residue (mV) from 1 ms after each enable to its end, {cycles} cycles of {awake * 1e3:g} ms awake and "
             f"{asleep * 1e3:g} ms asleep, fL at 100 Hz, with three sigma of the noise sampled at release. The "
             "electrode is the bench model (10 kOhm, 2 nF parallel 100 MOhm).", "",
             "| corner | cycle 1 | cycle 2 | cycle 10 | cycle 100 | worst | single wake |", "|---|---|---|---|---|---|---|"] + lines
    write("duty", "Wake residue over duty cycles", lines, runs, failures)
    return failures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("linearity", "spectra", "tuning", "duty"))
    parser.add_argument("runs", help="out folder of signoff sim ... model at tt, slow and fast")
    arguments = parser.parse_args()
    try:
        ngspice_init(arguments.runs)
        failures = globals()[arguments.record](Path(arguments.runs).resolve())
    except SimulationError as error:
        print(f"records: {error}")
        return 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from model.blocks import SimulationError, need, simulate, table
from model.channel import Amplifier, Chain, Channel, Release, Spectrum


def noise_error_db(model, channel):
    if model <= 0 or channel <= 0:
        raise ValueError(f"noise must be positive, read {model:g} and {channel:g}")
    return abs(20 * math.log10(model / channel))


def spectrum(path):
    data = table(path, 2)
    return Spectrum(data[:, 0], data[:, 1])


def run(folder, header, netlist, temperature):
    """Runs the block decks and the channel deck at this corner and keeps their figures."""
    # The channel deck, the longest, runs beside the block decks, one ngspice process each.
    with ThreadPoolExecutor(max_workers=1) as pool:
        channel_run = pool.submit(simulate, "channel", folder, header, netlist, None, 12)
        caps, _ = simulate("caparray", folder, header, netlist)
        ota, _ = simulate("ota", folder, header, netlist)
        currents, _ = simulate("inputs", folder, header, netlist, minutes=5)
        released, _ = simulate("benches/pr_release.sp", folder, header, netlist)
        vt100, = need(released, "vt_100hz", deck="pr_release")
        chain100, _ = simulate("pseudores", Path(folder) / "tune_100hz", header, netlist, {"vt": vt100})
        timer, _ = simulate("benches/wake_pulse.sp", folder, header, netlist)
        channel, _ = channel_run.result()
    vt, settled, valid = need(channel, "vt_v", "settled", "band_valid", deck="channel")
    if settled != 1 or valid != 1:
        raise SimulationError(f"channel: no settled point with a valid band (settled {settled:g}, band {valid:g})")
    chain, _ = simulate("pseudores", folder, header, netlist, {"vt": vt})

    parameters = {"temperature_k": temperature}
    for deck, figures, names in (
            ("channel", channel, ("vt_v", "gain_db", "fl_hz", "fh_hz", "vn_uvrms")),
            ("caparray", caps, ("c1n_pf", "c2n_pf", "c1p_pf", "c2p_pf", "cbottom_pf")),
            ("ota", ota, ("cin_pf", "offset_mv", "gbw_mhz", "a0_db")),
            ("inputs", currents, ("inet_xn_pa", "inet_xp_pa", "ieq_difference_pa", "ieq_xn_pa", "ieq_xp_pa")),
            ("pseudores", chain, ("gn_ps", "gp_ps")),
            ("pr_release", released, ("vt_100hz", "charge_xn_fc", "charge_xp_fc")),
            ("tune_100hz", chain100, ("gn_ps", "gp_ps")),
            ("wake_pulse", timer, ("pulse_us",))):
        for name, value in zip(names, need(figures, *names, deck=deck)):
            parameters[f"{deck}.{name}"] = value
    (Path(folder) / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    return parameters


def chain(work):
    iv = table(work / "iv.dat", 3)
    return Chain(iv[:, 1], iv[:, 2], spectrum(work / "noise_n.dat"))


def load(folder):
    """The model from a run's folder: its parameters and the block decks' data files."""
    folder = Path(folder)
    path = folder / "parameters.json"
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    parameters = json.loads(path.read_text())
    value = lambda name, scale=1.0: parameters[name] * scale
    c1, c2, cin = value("caparray.c1n_pf", 1e-12), value("caparray.c2n_pf", 1e-12), value("ota.cin_pf", 1e-12)
    gain = table(folder / "ota" / "gain.dat", 3)
    amplifier = Amplifier(gain[:, 0], gain[:, 1] + 1j * gain[:, 2], cin, spectrum(folder / "ota" / "noise.dat"))
    chain_n = chain(folder / "pseudores")
    model = Channel(c1=c1, c2=c2, amplifier=amplifier, gn=chain_n.conductance(value("inputs.inet_xn_pa", 1e-12)),
                    gp=value("pseudores.gp_ps", 1e-12), inputs=spectrum(folder / "inputs" / "difference.dat"),
                    chain_n=chain_n.noise, chain_p=spectrum(folder / "pseudores" / "noise_p.dat"),
                    temperature=value("temperature_k"))
    release = Release(charge_xn=value("pr_release.charge_xn_fc", 1e-15), charge_xp=value("pr_release.charge_xp_fc", 1e-15),
                      pulse=value("wake_pulse.pulse_us", 1e-6), gn=value("tune_100hz.gn_ps", 1e-12),
                      gp=value("tune_100hz.gp_ps", 1e-12), c1=c1, c2=c2, cin=cin, temperature=value("temperature_k"))
    return parameters, model, release


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    try:
        run(folder, header, netlist, temperature)
        parameters, model, release = load(folder)
        measured = {name: parameters[f"channel.{name}"] for name in ("gain_db", "fl_hz", "fh_hz", "vn_uvrms")}
        noise = model.integrated_noise()
        gain_db, fl, fh = model.band()
        residue = release.residue()
        error_db = noise_error_db(noise, measured["vn_uvrms"] * 1e-6)
    except (SimulationError, ValueError, KeyError) as error:
        print(f"model: {error}")
        return 1

    # FIGURES
    print(f"model_noise_uvrms = {noise * 1e6:.4f}")
    print(f"channel_noise_uvrms = {measured['vn_uvrms']:.4f}")
    print(f"noise_error_db = {error_db:.4f}")
    print(f"model_gain_db = {gain_db:.4f}")
    print(f"channel_gain_db = {measured['gain_db']:.4f}")
    print(f"model_fl_hz = {fl:.4f}")
    print(f"channel_fl_hz = {measured['fl_hz']:.4f}")
    print(f"model_fh_hz = {fh:.1f}")
    print(f"channel_fh_hz = {measured['fh_hz']:.1f}")
    print(f"model_residue_mv = {residue * 1e3:.4f}")
    print(f"model_sampled_sigma_mv = {release.sampled_sigma() * 1e3:.4f}")

    # NOISE BY SOURCE
    frequency = np.geomspace(10, 5e3, 400)
    for name, term in model.noise_terms(frequency).items():
        share = np.sqrt(np.trapezoid(term ** 2, frequency)) * 1e6
        print(f"model_noise_{name.replace(' ', '_')}_uvrms = {share:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

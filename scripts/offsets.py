import re
import statistics
import sys
from pathlib import Path

STEADY = re.compile(r"^out_steady_v = (\S+)\s*$", re.MULTILINE)
SUPPLY = re.compile(r"^\.param vdd=(\S+)\s*$", re.MULTILINE)


def offset_mv(folder):
    """out's settled value less vdd/2 in one run folder of the wake bench, in mV."""
    log, deck = Path(folder) / "run.log", Path(folder) / "run.sp"
    if not log.is_file() or not deck.is_file():
        raise ValueError(f"{folder}: missing run.log or run.sp")
    steady, supply = STEADY.findall(log.read_text()), SUPPLY.findall(deck.read_text())
    if len(steady) != 1 or not supply:
        raise ValueError(f"{folder}: expected one out_steady_v and a vdd parameter")
    return 1000 * (float(steady[0]) - float(supply[-1]) / 2)


def main(run):
    folders = sorted(Path(run).glob("spec/wake/*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        print(f"offsets: no mismatch samples of the wake bench under {run}")
        return 1
    try:
        offsets = [offset_mv(folder) for folder in folders]
    except ValueError as error:
        print(f"offsets: {error}")
        return 1
    for folder, offset in zip(folders, offsets):
        print(f"{folder.name} = {offset:.3f}")
    print(f"samples = {len(offsets)}")
    print(f"offset_min_mv = {min(offsets):.3f}")
    print(f"offset_max_mv = {max(offsets):.3f}")
    print(f"offset_mean_mv = {statistics.mean(offsets):.3f}")
    print(f"offset_sigma_mv = {statistics.stdev(offsets):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/neuroamp"))

"""The datasheet's plots, written to doc/img.

Reads the model's records (doc/runs/model_records.txt, from `make records`), the
second range's chain runs (doc/runs/chain_hi.txt, from `make range`) and the
typical chain run that `make` leaves under build/signoff. Exits non-zero when an
input is missing or unreadable.
"""

import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fesca_meas.waves import WaveError, read_table  # noqa: E402

RECORDS = ROOT / "doc/runs/model_records.txt"
CHAIN_HI = ROOT / "doc/runs/chain_hi.txt"
CHAIN = ROOT / "build/signoff/fesca.sim.chain/spec/chain/typical/chain.dat"
IMAGES = ROOT / "doc/img"
CORNERS = ("typical", "slow", "fast")
COLOURS = {"typical": "tab:blue", "slow": "tab:green", "fast": "tab:red"}


def read_records(path):
    """Record lines by corner and kind, each a dict of floats."""
    if not path.is_file():
        raise WaveError(f"no records file {path.name}; run make records")
    found = defaultdict(list)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 3 or not words[1].startswith("record_"):
            continue
        try:
            entry = {key: float(value) for key, _, value in (word.partition("=") for word in words[2:])}
        except ValueError:
            raise WaveError(f"unreadable record: {line}") from None
        found[(words[0], words[1])].append(entry)
    for corner in CORNERS:
        for kind in ("record_residual", "record_transfer", "record_noise"):
            if not found[(corner, kind)]:
                raise WaveError(f"no {kind} lines for {corner}")
    return found


def column(entries, key):
    return np.array([entry[key] for entry in entries])


def figure():
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.grid(True, alpha=0.3)
    return fig, ax


def save(fig, name):
    fig.tight_layout()
    fig.savefig(IMAGES / name)
    plt.close(fig)


def transfer_panels(curves, unit, title, name):
    """Step and INL against sense current, one curve a corner of (current, step, INL)."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100, sharex=True)
    for corner in CORNERS:
        current, step, inl = curves[corner]
        top.plot(current, step, "o-", ms=3, color=COLOURS[corner], label=corner)
        bottom.plot(current, inl, "o-", ms=3, color=COLOURS[corner], label=corner)
    top.set_ylabel("step, vout - vcm (V)")
    bottom.set_ylabel("INL (% of full scale)")
    bottom.set_xlabel(f"sense current ({unit})")
    for ax in (top, bottom):
        ax.grid(True, alpha=0.3)
    top.legend()
    top.set_title(title)
    save(fig, name)


def transfer(found):
    curves = {}
    for corner in CORNERS:
        entries = found[(corner, "record_transfer")]
        curves[corner] = (column(entries, "sense_pa"), column(entries, "step_v"), column(entries, "inl_pct"))
    transfer_panels(curves, "pA", "Transfer curve, 10 ms window (model)", "transfer.png")


def read_chain_hi(path):
    """Sense current (nA) and step (V) of each chain_hi window, by corner."""
    if not path.is_file():
        raise WaveError(f"no {path.name}; run make range")
    found = {}
    for line in path.read_text().splitlines():
        head, _, figures = line.partition(": ")
        words = head.split()
        if len(words) != 2 or words[0] != "chain_hi" or words[1] not in CORNERS:
            continue
        points = []
        for item in figures.split(", "):
            name, _, value = item.partition("=")
            if name.startswith("step_") and name.endswith("pa_v") and name != "step_fs_v":
                try:
                    points.append((float(name[5:-4]) * 1e-3, float(value)))
                except ValueError:
                    raise WaveError(f"unreadable chain_hi figure: {item}") from None
        found[words[1]] = sorted(points)
    for corner in CORNERS:
        if len(found.get(corner, [])) != 5:
            raise WaveError(f"no five chain_hi steps for {corner}")
    return found


def transfer_hi(found):
    curves = {}
    for corner in CORNERS:
        current, step = (np.array(values) for values in zip(*found[corner]))
        line = step[0] + (current - current[0]) * (step[-1] - step[0]) / (current[-1] - current[0])
        curves[corner] = (current, step, (step - line) / (step[-1] - step[0]) * 100)
    transfer_panels(curves, "nA", "Second range, 0.5 ms window (chain_hi, transistors)", "transfer_hi.png")


def residual(found):
    fig, ax = figure()
    styles = {1.08: ":", 1.2: "-", 1.32: "--"}
    for corner in CORNERS:
        entries = found[(corner, "record_residual")]
        for supply, style in styles.items():
            chosen = [e for e in entries if abs(e["vdd"] - supply) < 1e-6]
            if not chosen:
                raise WaveError(f"no residual records at {supply} V for {corner}")
            ax.plot(column(chosen, "temp"), column(chosen, "low_pa"), style, color=COLOURS[corner],
                    label=f"{corner}, {supply:.2f} V")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("residual leakage (pA)")
    ax.set_title("Residual leakage at vout = 0.3 V (model)")
    ax.legend(fontsize=7, ncol=3)
    save(fig, "residual.png")


def noise(found):
    fig, ax = figure()
    for corner in CORNERS:
        entries = found[(corner, "record_noise")]
        ax.loglog(column(entries, "frequency_hz"), column(entries, "vout_density_v"), color=COLOURS[corner], label=corner)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("vout noise (V/sqrt(Hz))")
    ax.set_title("Output noise, integrate phase at vout = 0.3 V (.noise)")
    ax.legend()
    save(fig, "noise.png")


def wake():
    table = read_table(CHAIN, ["time", "v(vout)", "v(ready)"])
    time = table["time"]
    fig, (early, frames) = plt.subplots(1, 2, figsize=(8, 3.4), dpi=100, gridspec_kw={"width_ratios": [1, 2]})
    for ax, stop, scale, unit in ((early, 0.3e-3, 1e6, "us"), (frames, 21e-3, 1e3, "ms")):
        inside = time <= stop
        ax.plot(time[inside] * scale, table["v(vout)"][inside], label="vout")
        ax.plot(time[inside] * scale, table["v(ready)"][inside] * 0.5, label="ready / 2")
        ax.set_xlabel(f"time from power-up ({unit})")
        ax.grid(True, alpha=0.3)
    early.set_ylabel("V")
    early.set_title("wake-up, pd falls at 28 us", fontsize=10)
    frames.set_title("first two windows, 0 and 25 pA", fontsize=10)
    frames.legend()
    save(fig, "wake.png")


def main():
    IMAGES.mkdir(parents=True, exist_ok=True)
    try:
        found = read_records(RECORDS)
        transfer(found)
        transfer_hi(read_chain_hi(CHAIN_HI))
        residual(found)
        noise(found)
        wake()
    except WaveError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

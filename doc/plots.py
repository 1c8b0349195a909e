#!/usr/bin/env python3
"""Datasheet plots from sign-off runs"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CODE_FULL = 31 * 32 + 63


def figures(log):
    """Every 'name = number' line of a bench's output."""
    text = Path(log).read_text()
    found = {name: float(value) for name, value in
             re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", text, re.M)}
    if not found:
        sys.exit(f"plots: no figures in {log}")
    return found


def tuning(log, output):
    """Free-running frequency of each band at the tuning bench's DAC codes."""
    values = figures(log)
    plt.figure(figsize=(5, 3.4), dpi=100)
    for band in range(8):
        points = {0: values.get(f"f_b{band}_lo_mhz"), CODE_FULL: values.get(f"f_b{band}_hi_mhz")}
        for name, value in values.items():
            found = re.fullmatch(rf"f_b{band}_w(\d+)_mhz", name)
            if found:
                points[int(found.group(1))] = value
        if None in points.values() or len(points) < 5:
            sys.exit(f"plots: band {band} has fewer than five codes in {log}")
        codes = sorted(points)
        plt.plot(codes, [points[code] for code in codes], marker="o", label=f"band {band}")
    plt.axhspan(600, 800, color="0.9", zorder=0)
    plt.xlabel("tuning word 32 M + L")
    plt.ylabel("frequency (MHz)")
    plt.title("Free-running ring at tt, schematic (tuning bench)", fontsize=9)
    plt.legend(fontsize=6, ncol=2)
    plt.tight_layout()
    plt.savefig(output)
    print(f"plots: wrote {output}")


def lock(folder, output, corner):
    """T1 - T0 of each reference cycle and the logic's tuning word."""
    folder = Path(folder)
    table = np.loadtxt(folder / "t1t0.txt")
    codes = np.loadtxt(folder / "logic_codes.txt")
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    upper.plot(table[:, 0] * 1e9, table[:, 1] * 1e12, marker=".")
    upper.axhspan(-15, 15, color="0.9", zorder=0)
    # Clip the ring's start from standby, which is hundreds of ps off
    upper.set_ylim(-100, 100)
    upper.set_ylabel("T1 - T0 (ps)")
    upper.set_title(f"Transistor loop at {corner}, FCW 8, schematic (loop bench)", fontsize=9)
    started = codes[:, 0] > 20e-9
    lower.step(codes[started, 0] * 1e9, codes[started, 3] * 32 + codes[started, 4], where="post", color="C0")
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("tuning word", color="C0")
    delay = lower.twinx()
    delay.step(codes[started, 0] * 1e9, codes[started, 5] * 16 + codes[started, 6], where="post", color="C1")
    delay.set_ylabel("DCDL 16 DC + DF", color="C1")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plots: wrote {output}")


def phase_noise(folder, output, corner):
    """Phase noise of each source at the output, from the model bench's estimate."""
    path = Path(folder) / "phase_noise.txt"
    with open(path) as handle:
        names = handle.readline().lstrip("# ").split()
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] != len(names) or names[0] != "frequency_hz":
        sys.exit(f"plots: {path} is not a phase-noise table")
    labels = {"ring": "ring", "supply": "bias, DAC and header", "reference": "reference crystal",
              "ftl": "FTL dither and BBPD noise"}
    frequency = table[:, 0]
    band = (frequency >= 1e4) & (frequency <= 4e7)
    plt.figure(figsize=(5, 3.4), dpi=100)
    for column, name in enumerate(names[1:], start=1):
        source = name.removesuffix("_dbc_hz")
        plt.semilogx(frequency[band], table[band, column], label=labels.get(source, source))
    total = 10 * np.log10(np.sum(10 ** (table[band, 1:] / 10), axis=1))
    plt.semilogx(frequency[band], total, color="k", linewidth=1.5, label="sum")
    plt.ylim(-170, -80)
    plt.xlabel("offset frequency (Hz)")
    plt.ylabel("phase noise (dBc/Hz)")
    plt.title(f"Phase noise at 800 MHz by source, {corner}, 10 kHz to 40 MHz, model estimate", fontsize=8)
    plt.legend(fontsize=7)
    plt.grid(True, which="major", color="0.85")
    plt.tight_layout()
    plt.savefig(output)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tuning", help="tuning bench log at tt")
    parser.add_argument("--loop", help="loop bench run folder")
    parser.add_argument("--corner", default="tt", help="corner of the loop or model run")
    parser.add_argument("--noise", help="model bench run folder, for the phase noise by source")
    args = parser.parse_args()
    if not args.tuning and not args.loop and not args.noise:
        parser.error("give --tuning, --loop, --noise or several")
    if args.tuning:
        tuning(args.tuning, ROOT / "doc/tuning_tt.png")
    if args.loop:
        lock(args.loop, ROOT / f"doc/lock_{args.corner}.png", args.corner)
    if args.noise:
        phase_noise(args.noise, ROOT / f"doc/phase_noise_{args.corner}.png", args.corner)


if __name__ == "__main__":
    main()

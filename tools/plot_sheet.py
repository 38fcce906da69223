#!/usr/bin/env python3
"""Datasheet plots from bench waveforms"""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from wrdata import WaveError, crossing, read_wrdata  # noqa: E402

SIZE = (6.4, 3.2)
DPI = 100


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot: wrote {path}")


def startup(args):
    figure, axis = plt.subplots(figsize=SIZE)
    for label, path in zip(args.labels, args.data):
        print(f"plot: reading {path}")
        time, waves = read_wrdata(path, ["vpp", "out", "in"])
        shown_us = time * 1e6 - args.enable
        keep = shown_us <= args.stop
        axis.plot(shown_us[keep], waves["vpp"][keep], label=label)
    axis.axhline(4.75, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time from enable (us)")
    axis.set_ylabel("VPP (V)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    save(figure, args.png)


def ripple(args):
    print(f"plot: reading {args.data}")
    time, waves = read_wrdata(args.data, ["vpp", "pens"])
    time_us = (time - time[0]) * 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(time_us, waves["vpp"], color="tab:blue", linewidth=0.8)
    top.set_ylabel("VPP (V)")
    top.set_title(args.title, fontsize=10)
    top.grid(True, alpha=0.3)
    bottom.plot(time_us, waves["pens"], color="tab:red", linewidth=0.8)
    bottom.set_ylabel("PENS (V)")
    bottom.set_xlabel("time from the second burst's end (us)")
    bottom.grid(True, alpha=0.3)
    save(figure, args.png)


def edges(args):
    print(f"plot: reading {args.data}")
    time, waves = read_wrdata(args.data, ["in", "out", "vpp"])
    half = 0.5 * waves["in"].max()
    rise = crossing(time, waves["in"], half, True)
    fall = crossing(time, waves["in"], half, False, after=rise)

    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, edge, name in ((axes[0], rise, "rising input"), (axes[1], fall, "falling input")):
        shift_ns = (time - edge) * 1e9
        keep = (shift_ns >= -args.before) & (shift_ns <= args.after)
        axis.plot(shift_ns[keep], waves["vpp"][keep], label="VPP", color="tab:blue", linestyle="--", linewidth=0.8)
        axis.plot(shift_ns[keep], waves["in"][keep], label="IN", color="tab:green")
        axis.plot(shift_ns[keep], waves["out"][keep], label="OUT, 200 fF", color="tab:orange")
        axis.set_title(name, fontsize=9)
        axis.set_xlabel("time from IN at VDD/2 (ns)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("voltage (V)")
    axes[1].legend(loc="center left", fontsize=8)
    figure.suptitle(args.title, fontsize=10)
    save(figure, args.png)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots")
    plots = parser.add_subparsers(dest="plot", required=True)

    one = plots.add_parser("startup", help="VPP at start-up, one wrdata file of v(vpp) v(out) v(in) per corner")
    one.add_argument("png")
    one.add_argument("data", nargs="+")
    one.add_argument("--labels", nargs="+", required=True)
    one.add_argument("--enable", type=float, default=2.0, help="time of the enable edge in the run (us)")
    one.add_argument("--stop", type=float, default=150, help="last time shown, from the enable edge (us)")
    one.add_argument("--title", default="VPP at start-up")
    one.set_defaults(draw=startup)

    one = plots.add_parser("ripple", help="VPP and PENS in regulation, wrdata of v(vpp) v(pens)")
    one.add_argument("png")
    one.add_argument("data")
    one.add_argument("--title", default="VPP in regulation")
    one.set_defaults(draw=ripple)

    one = plots.add_parser("edges", help="level-shifter edges, wrdata of v(in) v(out) v(vpp)")
    one.add_argument("png")
    one.add_argument("data")
    one.add_argument("--before", type=float, default=5, help="time shown before the edge (ns)")
    one.add_argument("--after", type=float, default=200, help="time shown after the edge (ns)")
    one.add_argument("--title", default="Level-shifter edges")
    one.set_defaults(draw=edges)

    args = parser.parse_args(argv)
    if args.plot == "startup" and len(args.labels) != len(args.data):
        parser.error("give one label for each data file")
    try:
        args.draw(args)
    except WaveError as error:
        raise SystemExit(f"plot: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

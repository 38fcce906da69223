#!/usr/bin/env python3
"""Plot whole-circuit waveforms that a bench wrote with wrdata."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from wrdata import WaveError, read_wrdata  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data", help="wrdata file of v(vpp), v(out), v(in)")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", default="Olaboost start-up and input edges")
    parser.add_argument("--zoom", nargs=2, type=float, metavar=("START_US", "STOP_US"))
    args = parser.parse_args(argv)

    print(f"plot: reading {args.data}")
    try:
        time, waves = read_wrdata(args.data, ["vpp", "out", "in"])
    except WaveError as error:
        raise SystemExit(f"plot: {error}")
    time_us = time * 1e6
    if args.zoom:
        keep = (time_us >= args.zoom[0]) & (time_us <= args.zoom[1])
        time_us = time_us[keep]
        waves = {name: wave[keep] for name, wave in waves.items()}

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    # Draw IN first, so that VPP and OUT stay visible where they sit at 0 V
    axis.plot(time_us, waves["in"], label="IN", color="tab:green")
    axis.plot(time_us, waves["vpp"], label="VPP", color="tab:blue")
    axis.plot(time_us, waves["out"], label="OUT", color="tab:orange")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(args.title, fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot: wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

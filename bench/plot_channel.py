#!/usr/bin/env python3
"""Plot the channel's SDD21 and pulse from one run of the channel check."""

import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import channel_check  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", default=str(ROOT / "doc" / "channel_loss.png"))
    args = parser.parse_args()
    try:
        result, waves = channel_check.run(args.corner)
    except channel_check.ChannelError as exc:
        print(f"plot_channel: {exc}", file=sys.stderr)
        return 1

    figure, (loss, pulse) = plt.subplots(1, 2, figsize=(9, 3.4))

    # SDD21
    freq = waves["freq"] / 1e9
    loss.plot(freq, 20 * np.log10(np.abs(2 * waves["response"])), color="tab:blue")
    nyquist = -result["loss_8ghz_db"]
    loss.plot([8], [nyquist], "o", color="tab:red")
    loss.annotate(f"{nyquist:.2f} dB at 8 GHz", (8, nyquist), xytext=(12, nyquist + 3),
                  arrowprops={"arrowstyle": "-", "color": "tab:red"})
    loss.set_xlim(0, 40)
    loss.set_ylim(-40, 1)
    loss.set_xlabel("frequency (GHz)")
    loss.set_ylabel("|SDD21| (dB)")
    loss.grid(alpha=0.4)

    # PULSE
    times = waves["times"] * 1e12
    pulse.plot(times, waves["measured"] * 1e3, color="tab:blue", label="transient")
    pulse.plot(times, waves["predicted"] * 1e3, "--", color="tab:orange", label="IFFT of S21")
    pulse.set_xlim(0, 600)
    pulse.set_xlabel("time (ps)")
    pulse.set_ylabel("differential (mV)")
    pulse.set_title(f"62.5 ps pulse, 200 mV launch, peak {result['pulse_peak_mv']:.1f} mV",
                    fontsize=9)
    pulse.legend(fontsize=8)
    pulse.grid(alpha=0.4)

    figure.tight_layout()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out, dpi=80)
    print(f"loss_8ghz_db = {result['loss_8ghz_db']:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

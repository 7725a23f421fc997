"""Small PNG plots for the datasheet."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def eye(time, value, bits, unit_interval, start, first_bit, last_bit, path, title):
    """Overlay of two-UI traces, one for each folded bit."""
    figure, axes = plt.subplots(figsize=(4.6, 3.1), dpi=90)
    span = np.linspace(-0.5, 1.5, 161)
    for bit in range(first_bit, last_bit - 1):
        moments = start + (bit + span) * unit_interval
        axes.plot(span, np.interp(moments, time, value) * 1e3, color="tab:blue", alpha=0.15, lw=0.7)
    axes.axhline(0, color="grey", lw=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_title(title, fontsize=9)
    axes.set_xlim(-0.5, 1.5)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

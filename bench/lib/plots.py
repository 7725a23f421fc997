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


def training(trace, path, title):
    """Sequencer state, interpolator code, loop integrator and comparator trim over a training run.

    trace is the array of a training_trace.txt: time_ns state code frequency trimc trim_de
    trim_do trim_ee trim_eo locked.
    """
    time = trace[:, 0] / 1e3
    figure, axes = plt.subplots(3, 1, figsize=(5.2, 4.6), dpi=90, sharex=True)
    axes[0].step(time, trace[:, 1], where="post", color="tab:grey")
    axes[0].set_ylabel("state")
    axes[1].plot(time, trace[:, 2], ".", ms=2, color="tab:blue", label="code")
    axes[1].set_ylabel("interpolator code")
    axes[2].plot(time, trace[:, 4], color="tab:orange", label="comparator")
    for column, name in zip(range(5, 9), ("DE", "DO", "EE", "EO")):
        axes[2].plot(time, trace[:, column], lw=0.8, label=name)
    axes[2].set_ylabel("trim code")
    axes[2].legend(fontsize=6, ncol=5)
    axes[2].set_xlabel("time (us)")
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def bathtub(offsets_ui, rates, floor, path, title, lost_ui=()):
    """Bit error rate against the sampling phase; points with no error sit on the floor, and
    phases at which the checker never synchronised are drawn at one half."""
    figure, axes = plt.subplots(figsize=(4.6, 3.1), dpi=90)
    errored = rates > 0
    axes.semilogy(offsets_ui[errored], rates[errored], "o-", color="tab:blue", ms=4,
                  label="measured")
    axes.semilogy(offsets_ui[~errored], np.full((~errored).sum(), floor), "o", color="tab:blue",
                  mfc="none", ms=4, label="no error in the bits run")
    if len(lost_ui):
        axes.semilogy(lost_ui, np.full(len(lost_ui), 0.5), "x", color="tab:red", ms=5,
                      label="checker never synchronised")
    axes.axhline(floor, color="grey", lw=0.5)
    axes.set_xlabel("sampling phase from the trained code (UI)")
    axes.set_ylabel("bit error rate")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def jitter_tolerance(frequencies_hz, amplitudes_uipp, capped, mask_hz, mask_uipp, path, title):
    """Largest passing sinusoidal jitter against frequency; capped points passed the largest
    amplitude tried, and a point with no passing amplitude sits at zero."""
    figure, axes = plt.subplots(figsize=(4.6, 3.1), dpi=90)
    frequencies = np.array(frequencies_hz) / 1e6
    amplitudes = np.array([a if a is not None else 0.0 for a in amplitudes_uipp])
    axes.loglog(frequencies, np.maximum(amplitudes, 1e-2), "o-", color="tab:blue", ms=4,
                label="no error in the bits run")
    capped = np.array(capped, dtype=bool)
    if capped.any():
        axes.loglog(frequencies[capped], amplitudes[capped], "^", color="tab:green", ms=6,
                    label="largest amplitude tried")
    axes.loglog([mask_hz / 1e6], [mask_uipp], "s", color="tab:red", ms=6, label="row's point")
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("amplitude (UIpp)")
    axes.set_title(title, fontsize=8)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)

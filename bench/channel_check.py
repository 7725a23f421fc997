#!/usr/bin/env python3
"""Differential S21 and single-bit pulse of the package channel, checked against each other."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "bench" / "models" / "channel.sp"

UI = 62.5e-12
STEP_AC = 10e6
POINTS_AC = 4000
LAUNCH = 0.4  # open-circuit differential, so 200 mV reaches a matched line
PULSE_START = 50e-12
PULSE_EDGE = 1e-12
TRAN_STOP = 2.5e-9
TRAN_STEP = 0.25e-12

DECK = """channel check
.include {channel}

* SOURCE, 100 OHM DIFFERENTIAL
VSP SP 0 dc 0 ac 0.5 pwl({plus})
VSN SN 0 dc 0 ac -0.5 pwl({minus})
RSP SP INP 50
RSN SN INN 50

XCH INP INN OUTP OUTN bench_channel

* LOAD, 100 OHM DIFFERENTIAL
RLP OUTP 0 50
RLN OUTN 0 50

.control
set wr_singlescale
set wr_vecnames
ac lin {points} {fstart} {fstop}
let hdiff = v(outp) - v(outn)
wrdata ac.txt real(hdiff) imag(hdiff)
tran {tstep} {tstop} 0 {tstep}
let vout = v(outp) - v(outn)
let vin = v(sp) - v(sn)
wrdata tran.txt vout vin
echo channel_done = 1
.endc
.end
"""


class ChannelError(RuntimeError):
    pass


def pulse_points(amplitude, start=PULSE_START, width=UI, edge=PULSE_EDGE):
    """Corners of a trapezoid whose 50% points are width apart."""
    return [(0.0, 0.0), (start, 0.0), (start + edge, amplitude),
            (start + width, amplitude), (start + width + edge, 0.0)]


def pwl_text(points):
    return " ".join(f"{t * 1e12:.4f}p {v:.6g}" for t, v in points)


def sample_pwl(points, times):
    t, v = zip(*points)
    return np.interp(times, t, v)


def read_columns(path, count):
    if not Path(path).exists():
        raise ChannelError(f"ngspice wrote no {Path(path).name}")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != count or len(data) < 10:
        raise ChannelError(f"{path} does not hold {count} columns of data")
    return data


def predict_pulse(freq, response, points, times):
    """Pulse through the channel from the FFT of the source and the sampled transfer.

    The transfer is given on a uniform grid starting at one step above DC. DC is
    taken as the real part of the first point, and everything above the last point
    as zero.
    """
    step = freq[0]
    if step <= 0 or not np.allclose(np.diff(freq), step, rtol=1e-6):
        raise ChannelError("transfer function is not on a uniform grid from one step")
    dt = times[1] - times[0]
    count = int(round(1.0 / (step * dt)))
    grid = np.arange(count) * dt
    spectrum = np.fft.rfft(sample_pwl(points, grid))
    transfer = np.zeros(len(spectrum), dtype=complex)
    transfer[0] = response[0].real
    top = min(len(response), len(spectrum) - 1)
    transfer[1:top + 1] = response[:top]
    pulse = np.fft.irfft(spectrum * transfer, count)
    return np.interp(times, grid, pulse)


def compare(times, measured, predicted):
    """Peak, peak time and rms of the difference, against the prediction."""
    if len(measured) != len(predicted) or len(measured) < 10:
        raise ChannelError("waveforms to compare differ in length")
    peak = int(np.argmax(predicted))
    if predicted[peak] <= 0:
        raise ChannelError("predicted pulse has no positive peak")
    measured_peak = int(np.argmax(measured))
    rms = np.sqrt(np.mean((measured - predicted) ** 2)) / np.sqrt(np.mean(predicted ** 2))
    return {"peak_error_pct": 100 * (measured[measured_peak] / predicted[peak] - 1),
            "peak_time_error_ps": 1e12 * (times[measured_peak] - times[peak]),
            "rms_error_pct": 100 * rms}


def cursors(times, pulse, ui=UI):
    """Pulse samples at the main cursor and one pre and two post cursors."""
    peak = int(np.argmax(pulse))
    centre = times[peak]
    return {name: float(np.interp(centre + k * ui, times, pulse))
            for name, k in (("pre", -1), ("main", 0), ("post1", 1), ("post2", 2))}


def loss_db(freq, response, at):
    return float(-20 * np.log10(np.interp(at, freq, np.abs(2 * response))))


def run(corner="tt", channel=CHANNEL, folder=None, ui=UI):
    channel = Path(channel)
    if not channel.is_file():
        raise ChannelError(f"missing channel netlist {channel}")
    folder = Path(folder or ROOT / "build" / "channel_check" / corner)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("ac.txt", "tran.txt"):
        (folder / stale).unlink(missing_ok=True)

    points = pulse_points(LAUNCH, width=ui)
    text = DECK.format(channel=channel.resolve(),
                       plus=pwl_text([(t, v / 2) for t, v in points]),
                       minus=pwl_text([(t, -v / 2) for t, v in points]),
                       points=POINTS_AC, fstart=STEP_AC, fstop=STEP_AC * POINTS_AC,
                       tstep=f"{TRAN_STEP * 1e12}p", tstop=f"{TRAN_STOP * 1e9}n")
    path = folder / "channel_check.sp"
    path.write_text(deck.compose(text, deck.header(corner), ""))
    try:
        figures, _ = deck.run(path, folder)
    except deck.DeckError as exc:
        raise ChannelError(str(exc)) from exc
    if figures.get("channel_done") != 1:
        raise ChannelError("ngspice did not finish the channel deck")

    ac = read_columns(folder / "ac.txt", 3)
    tran = read_columns(folder / "tran.txt", 3)
    freq, response = ac[:, 0], ac[:, 1] + 1j * ac[:, 2]
    times = np.arange(0.0, TRAN_STOP, TRAN_STEP)
    measured = np.interp(times, tran[:, 0], tran[:, 1])
    predicted = predict_pulse(freq, response, points, times)

    result = compare(times, measured, predicted)
    result.update({"loss_8ghz_db": loss_db(freq, response, 8e9),
                   "loss_4ghz_db": loss_db(freq, response, 4e9),
                   "pulse_peak_mv": 1e3 * float(measured.max()),
                   "pulse_delay_ps": 1e12 * (times[np.argmax(measured)] - PULSE_START - ui / 2),
                   "cpu_seconds": figures["_cpu_seconds"]})
    result.update({f"cursor_{name}_mv": 1e3 * value
                   for name, value in cursors(times, measured, ui).items()})
    waves = {"freq": freq, "response": response, "times": times,
             "measured": measured, "predicted": predicted}
    return result, waves


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--channel", default=str(CHANNEL))
    parser.add_argument("--out", default=None, help="run folder (default build/channel_check/CORNER)")
    parser.add_argument("--ui", type=float, default=UI * 1e12, help="bit time in ps (125 at half speed)")
    args = parser.parse_args()
    if not 10 <= args.ui <= 500:
        print(f"channel_check: bit time {args.ui} ps is out of range", file=sys.stderr)
        return 1
    try:
        result, _ = run(args.corner, args.channel, args.out, args.ui * 1e-12)
    except ChannelError as exc:
        print(f"channel_check: {exc}", file=sys.stderr)
        return 1
    order = ["loss_8ghz_db", "loss_4ghz_db", "pulse_peak_mv", "pulse_delay_ps",
             "peak_error_pct", "peak_time_error_ps", "rms_error_pct",
             "cursor_pre_mv", "cursor_main_mv", "cursor_post1_mv", "cursor_post2_mv"]
    for name in order:
        label = name if name.startswith(("loss", "pulse", "cursor")) else "pulse_" + name
        print(f"{label} = {result[name]:.4g}")
    print(f"cpu_seconds = {result['cpu_seconds']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

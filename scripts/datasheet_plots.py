#!/usr/bin/python3
"""Datasheet plots of dewprobe from a `make plots` run of signoff sim at tt."""

import argparse
import os
import re
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from datasheet_table import DatasheetError, cells_source, fail, list_table, read_stamp  # noqa: E402

plt = None

# harness clock, 20 MHz
CLOCK_PERIOD = 50e-9
LOOP_LOADS = ["5p", "10p", "20p"]
FIGURE_SIZE = (6.4, 4.0)
DPI = 90


def read_data(path, columns):
    """A wrdata file with a header line of vector names; one list per column asked for."""
    if not os.path.isfile(path):
        fail(f"no data file {path}")
    with open(path) as handle:
        lines = handle.read().split("\n")
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
    if missing:
        fail(f"{path}: no column {', '.join(missing)} in {names}")
    data = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            fail(f"{path} line {number}: {len(fields)} fields, not {len(names)}")
        try:
            for name, field in zip(names, fields):
                data[name].append(float(field))
        except ValueError:
            fail(f"{path} line {number}: not a number")
    if len(data[names[0]]) < 10:
        fail(f"{path}: {len(data[names[0]])} points")
    return [data[name] for name in columns]


def crossings(times, values, level):
    """Times at which values cross level, with the sign of each crossing."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            found.append((times[index - 1] + share * (times[index] - times[index - 1]),
                          1 if after > before else -1))
    return found


def edge(times, values, level, direction, after):
    for time, sign in crossings(times, values, level):
        if sign == direction and time > after:
            return time
    return None


def start_plots():
    """matplotlib is loaded only to draw, so the timing measurement is tested without it."""
    global plt
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    plt = matplotlib.pyplot


def footer(figure, stamp, netlist):
    figure.text(0.01, 0.005, f"tt, {netlist}, commit {stamp['commit'][:7]}, {stamp['date']}",
                fontsize=7, color="0.4", ha="left", va="bottom")


def save(figure, folder, name):
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# Plots

def wake_plot(run, out, stamp, netlist):
    figure, (whole, near) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for case, label in ((1, "1.2 V, pad from 0 V"), (2, "0.95 V, pad from 0 V"),
                        (3, "0.7 V, pad from vdd")):
        time, pad, ready, en = read_data(
            os.path.join(run, "wake", "tt", f"wake_case{case}.txt"), ["time", "pad", "ready", "en"])
        microseconds = [value * 1e6 for value in time]
        final = statistics.mean(pad[-200:])
        whole.plot(microseconds, pad, label=label)
        near.plot(microseconds, [(value - final) * 1e3 for value in pad])
        for signal, style in ((en, "--"), (ready, ":")):
            rise = edge(time, signal, max(signal) / 2, 1, 0)
            if rise is None:
                fail(f"wake case {case}: no rise of {'en' if signal is en else 'ready'}")
            near.axvline(rise * 1e6, color="0.5", linewidth=0.8, linestyle=style)
    near.axhspan(-2, 2, color="0.85")
    near.set_ylim(-10, 10)
    whole.set_ylabel("pad (V)")
    near.set_ylabel("pad - final (mV)")
    near.set_xlabel("time (us); dashed: en rises, dotted: ready rises")
    whole.legend(fontsize=8)
    whole.set_title("Pad during a wake, 10 pF, three starting cases")
    footer(figure, stamp, netlist)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "datasheet_wake.png")


def slew_plot(run, out, stamp, netlist):
    time, pad, source = read_data(os.path.join(run, "slew", "tt", "slew_steps.txt"),
                                  ["time", "pad", "source"])
    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharey=True)
    for axis, start, title in ((axes[0], 1.45e-6, "rising"), (axes[1], 2.45e-6, "falling")):
        chosen = [index for index, value in enumerate(time) if start <= value <= start + 0.25e-6]
        nanoseconds = [(time[index] - start) * 1e9 for index in chosen]
        axis.plot(nanoseconds, [source[index] for index in chosen], label="source")
        axis.plot(nanoseconds, [pad[index] for index in chosen], label="pad")
        axis.set_title(f"{title} step at {start * 1e6:.2f} us")
        axis.set_xlabel("time from window start (ns)")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    figure.suptitle("Input step 0.7 to 1.2 V through 10 kOhm, 20 pF on the pad")
    footer(figure, stamp, netlist)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "datasheet_slew.png")


def loop_plot(run, out, stamp, netlist):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.4, 5.0), sharex=True)
    for load in LOOP_LOADS:
        frequency, decibels, degrees = read_data(
            os.path.join(run, "loop", f"tt_cpad_{load}", "loop_pad1_in0.95.txt"),
            ["frequency", "pm_loop_db", "pm_loop_deg"])
        gain.semilogx(frequency, decibels, label=f"{load}F")
        phase.semilogx(frequency, degrees)
    gain.axhline(0, color="0.6", linewidth=0.8)
    phase.axhline(-180, color="0.6", linewidth=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8, title="pad", title_fontsize=8)
    gain.set_title("Buffer loop, 0.95 V input, output switch closed")
    footer(figure, stamp, netlist)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "datasheet_loop.png")


def error_samples(run):
    folder = os.path.join(run, "error")
    points = sorted((point for point in os.listdir(folder) if re.fullmatch(r"tt_sample_\d+", point)),
                    key=lambda point: int(point.rsplit("_", 1)[1])) if os.path.isdir(folder) else []
    if len(points) < 2:
        fail(f"{len(points)} error samples at tt in {folder}")
    curves = []
    for point in points:
        inputs, error = read_data(os.path.join(folder, point, "error.txt"), ["v-sweep", "error"])
        if curves and inputs != curves[0][0]:
            fail(f"{point}: another input sweep than {points[0]}")
        curves.append((inputs, [value * 1e3 for value in error]))
    return curves


def error_plot(run, out, stamp, netlist):
    curves = error_samples(run)
    inputs = curves[0][0]
    columns = list(zip(*(curve[1] for curve in curves)))
    means = [statistics.mean(column) for column in columns]
    sigmas = [statistics.stdev(column) for column in columns]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for _, error in curves:
        axis.plot(inputs, error, color="0.75", linewidth=0.6)
    axis.plot(inputs, means, color="C0", label="mean")
    axis.plot(inputs, [mean + 3 * sigma for mean, sigma in zip(means, sigmas)], color="C1",
              label="mean and three sigma")
    axis.plot(inputs, [mean - 3 * sigma for mean, sigma in zip(means, sigmas)], color="C1")
    axis.axhline(10, color="C3", linewidth=0.8, linestyle="--", label="limit")
    axis.axhline(-10, color="C3", linewidth=0.8, linestyle="--")
    axis.set_xlabel("input (V)")
    axis.set_ylabel("pad - input (mV)")
    axis.set_title(f"Input-to-pad error, {len(curves)} mismatch samples (grey)")
    axis.legend(fontsize=8)
    footer(figure, stamp, netlist)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "datasheet_error.png")
    return len(curves)


TIMING_SIGNALS = ["en", "bias_en", "pre_en", "shunt_off", "chan_en", "out_en", "ready"]

# Edges in the sequencer's order, each from the rise or the fall of en
TIMING_EDGES = [
    ("bias_en", 1, "rise"), ("pre_en", 1, "rise"), ("pre_en", -1, "rise"),
    ("shunt_off", 1, "rise"), ("chan_en", 1, "rise"), ("out_en", 1, "rise"), ("ready", 1, "rise"),
    ("ready", -1, "fall"), ("out_en", -1, "fall"), ("chan_en", -1, "fall"),
    ("shunt_off", -1, "fall"), ("bias_en", -1, "fall"),
]


def timing_edges(run):
    names = ["time"] + TIMING_SIGNALS + ["pad", "in1", "idd"]
    data = dict(zip(names, read_data(os.path.join(run, "read", "tt", "read_timing.txt"), names)))
    time = data["time"]
    half = max(data["en"]) / 2
    en_rise = edge(time, data["en"], half, 1, 0)
    en_fall = edge(time, data["en"], half, -1, en_rise or 0)
    if en_rise is None or en_fall is None:
        fail("read timing: en does not rise and fall")

    # ready drops with en itself, so the search after the fall starts 1 ns early
    starts = {"rise": en_rise, "fall": en_fall - 1e-9}
    last = {}
    rows = []
    for name, direction, reference in TIMING_EDGES:
        after = max(starts[reference], last.get(name, starts[reference]))
        found = edge(time, data[name], half, direction, after)
        kind = "rise" if direction > 0 else "fall"
        if found is None or (reference == "rise" and found > en_fall):
            fail(f"read timing: no {kind} of {name} after en's {reference}"
                 f"{' and before its fall' if reference == 'rise' else ''}")
        last[name] = found
        rows.append((name, kind, reference, found - (en_rise if reference == "rise" else en_fall)))
    return data, en_rise, en_fall, rows


def timing_table(rows):
    return list_table(["Edge", "From", "Time (ns)", "Cycles"],
                      [[f"``{name}`` {'rises' if kind == 'rise' else 'falls'}",
                        f"en {'rises' if reference == 'rise' else 'falls'}", f"{delay * 1e9:.1f}",
                        f"{delay / CLOCK_PERIOD:.2f}"]
                       for name, kind, reference, delay in rows])


def timing_plot(run, out, stamp, netlist):
    data, en_rise, en_fall, rows = timing_edges(run)
    microseconds = [value * 1e6 for value in data["time"]]
    figure, (logic, analog, current) = plt.subplots(
        3, 1, figsize=(6.4, 6.6), sharex=True, gridspec_kw={"height_ratios": [4, 2, 1.3]})
    supply = max(data["en"])
    for offset, name in enumerate(reversed(TIMING_SIGNALS)):
        logic.plot(microseconds, [value / supply * 0.8 + offset for value in data[name]])
    logic.set_yticks(range(len(TIMING_SIGNALS)))
    logic.set_yticklabels(list(reversed(TIMING_SIGNALS)))
    analog.plot(microseconds, data["pad"], label="pad")
    analog.plot(microseconds, data["in1"], label="in1 (selected pin)")
    analog.set_ylabel("V")
    analog.legend(fontsize=8)
    current.plot(microseconds, [value * 1e3 for value in data["idd"]], color="C2")
    current.set_ylabel("vdd (mA)")
    current.set_xlabel("time (us)")
    logic.set_title("A read of channel 1 (0.7 V) at tt, en held 1.8 us")
    footer(figure, stamp, netlist)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save(figure, out, "datasheet_timing.png")
    return en_rise, en_fall, rows


# Generated includes

def run_line(stamp):
    return f"``{stamp['command']}`` of commit ``{stamp['commit'][:7]}``, {stamp['date']}"


def write(path, lines):
    with open(path, "w") as handle:
        handle.write("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path}")


def header(folder):
    return [f".. Generated by scripts/datasheet_plots.py (make plots) from {folder}.",
            "   Do not edit; rerun the target.", ""]


def figure_block(image, caption):
    return [f".. figure:: {image}", "", "   " + caption, ""]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="the make plots run folder")
    parser.add_argument("--output", required=True, help="folder for the PNGs and includes")
    arguments = parser.parse_args()
    try:
        start_plots()
        stamp = read_stamp(arguments.run, "make plots")
        spec = os.path.join(arguments.run, "spec")
        netlists = {bench: cells_source(os.path.join(spec, bench))
                    for bench in ("wake", "read", "slew", "loop", "error")}
        wake_plot(spec, arguments.output, stamp, netlists["wake"])
        slew_plot(spec, arguments.output, stamp, netlists["slew"])
        loop_plot(spec, arguments.output, stamp, netlists["loop"])
        samples = error_plot(spec, arguments.output, stamp, netlists["error"])
        en_rise, en_fall, rows = timing_plot(spec, arguments.output, stamp, netlists["read"])
    except DatasheetError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    run = run_line(stamp)
    timing = header(arguments.run)
    timing += [f"Edges measured at tt in the read bench of the plots run ({run}, "
               f"{netlists['read']}), from the rise of en at {en_rise * 1e6:.3f} us and its "
               f"fall at {en_fall * 1e6:.3f} us:", ""]
    timing += timing_table(rows)
    timing += figure_block("datasheet_timing.png",
                           f"The first read of the read bench at tt: the sequencer's outputs, the "
                           f"pad and the selected pin, and the supply current ({run}, "
                           f"{netlists['read']}).")
    write(os.path.join(arguments.output, "datasheet_timing.rst"), timing)

    plots = header(arguments.run)
    plots += figure_block("datasheet_wake.png",
                          f"Wake bench at tt: the pad in the three starting cases, whole and near "
                          f"its final value with the 2 mV band ({run}, {netlists['wake']}).")
    plots += figure_block("datasheet_slew.png",
                          f"Slew bench at tt: both steps at the pad with 20 pF ({run}, "
                          f"{netlists['slew']}).")
    plots += figure_block("datasheet_loop.png",
                          f"Loop bench at tt: loop gain and phase with 5, 10 and 20 pF on the pad, "
                          f"0.95 V input, output switch closed ({run}, {netlists['loop']}).")
    plots += figure_block("datasheet_error.png",
                          f"Error bench at tt: pad minus input over 0.7 to 1.2 V in {samples} "
                          f"fixed-seed mismatch samples, with their mean and three sigma ({run}, "
                          f"{netlists['error']}).")
    write(os.path.join(arguments.output, "datasheet_plots.rst"), plots)
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import io
import os
import re
import sys
from pathlib import Path

from whetra import model

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CORNER_VDD = {"tt": 1.8, "ss_hot": 1.62, "ss_cold": 1.62, "ff_cold": 1.98}
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:cyan", "ff_cold": "tab:green"}
CODES = 16
CENTRE = 1.8e9
SIZE = (6.4, 4.0)               # inches at 100 dpi, 640 x 400 pixels
DPI = 100

CODE_LINE = re.compile(r"^code (\d+) s21 (\S+) s11 (\S+)$")
FREQUENCY_LINE = re.compile(r"^freq (\S+) s21 (\S+) s11 (\S+) nf (\S+)$")
BEST_LINE = re.compile(r"^best_code = (\S+)$")
ANTENNA_CAL_LINE = re.compile(
    r"^antenna (\S+) deg offset ([+-]?\S+) mV: best code (\d+), end code (\d+), done at cycle \d+; "
    r"GT (\S+) dB at code 8, (\S+) dB at the end code, (\S+) dB at the best code$")

CODE_BITS = ("v(code3)", "v(code2)", "v(code1)", "v(code0)")
CAL_BITS = ("v(k3)", "v(k2)", "v(k1)", "v(k0)")


# The plots read the benches' logs, so they share the benches' parsers and errors
PlotError = model.BenchError
number = model.number
best_code = model.best_code


def printed_best(text, where):
    found = []
    for line in text.splitlines():
        match = BEST_LINE.match(line.strip())
        if match:
            value = number(match.group(1), f"best code in {where}")
            if value != int(value) or not 0 <= value < CODES:
                raise PlotError(f"{where} gives a best code of {match.group(1)}")
            found.append(int(value))
    if len(found) != 1:
        raise PlotError(f"{where} prints best_code {len(found)} times, not once")
    return found[0]


def parse_code_sweep(text, where="the sweep"):
    """S21 and S11 (dB) for each code, and the best code, from a sparam log."""
    rows = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("code "):
            continue
        match = CODE_LINE.match(line)
        if not match:
            raise PlotError(f"garbled line in {where}: {line!r}")
        code = int(match.group(1))
        if code in rows or code >= CODES:
            raise PlotError(f"bad code line in {where}: {line!r}")
        rows[code] = (number(match.group(2), f"S21 of code {code} in {where}"),
                      number(match.group(3), f"S11 of code {code} in {where}"))
    missing = sorted(set(range(CODES)) - set(rows))
    if missing:
        raise PlotError(f"{where} has no line for code {', '.join(map(str, missing))}")
    s21 = [rows[code][0] for code in range(CODES)]
    s11 = [rows[code][1] for code in range(CODES)]
    best = best_code(s21)
    printed = printed_best(text, where)
    if printed != best:
        raise PlotError(f"{where} prints best_code {printed}, but its sweep peaks at code {best}")
    return {"s21": s21, "s11": s11, "best": best}


def parse_frequency(text, where="the frequency log"):
    """Frequency (Hz), S21, S11 and NF (dB) and the best code, from a frequency log."""
    points = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("freq "):
            continue
        match = FREQUENCY_LINE.match(line)
        if not match:
            raise PlotError(f"garbled line in {where}: {line!r}")
        points.append(tuple(number(match.group(k), f"figure in {line!r}") for k in range(1, 5)))
    if len(points) < 2:
        raise PlotError(f"{where} has {len(points)} frequency points, too few for a plot")
    frequencies = [point[0] for point in points]
    if any(high <= low for low, high in zip(frequencies, frequencies[1:])):
        raise PlotError(f"the frequencies in {where} do not rise from line to line")
    return {
        "freq": frequencies,
        "s21": [point[1] for point in points],
        "s11": [point[2] for point in points],
        "nf": [point[3] for point in points],
        "best": printed_best(text, where),
    }


def read_calibration(text, vdd):
    """Bank code and cal_code for each cycle (cycle 0 is the last one in
    reset), the cycle at which done is first seen, and the held levels."""
    columns = model.read_trace(text)
    supply = columns["v(rst_n)"][-1]
    if abs(supply - vdd) > 0.02 * vdd:
        raise PlotError(f"rst_n ends at {supply:.3f} V, not at the corner's {vdd:g} V")
    first = model.first_edge()
    end = columns["time"][-1]
    cycles, codes, cals, done = [], [], [], None
    cycle = 0
    while first + (cycle - 1) * model.PERIOD + 15e-9 <= end:
        middle = first + (cycle - 1) * model.PERIOD + 15e-9
        cycles.append(cycle)
        codes.append(model.bits(columns, CODE_BITS, middle, vdd))
        cals.append(model.bits(columns, CAL_BITS, middle, vdd))
        if done is None and cycle > 0 and model.bits(columns, ("v(done)",), middle, vdd):
            done = cycle
        cycle += 1
    if len(cycles) < 2:
        raise PlotError("the trace ends before the first cycle after reset")
    return {
        "cycle": cycles,
        "code": codes,
        "cal": cals,
        "done": done,
        "time": columns["time"],
        "hold_a": columns["v(hold_a)"],
        "hold_b": columns["v(hold_b)"],
    }


# INPUT FILES

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path.read_text(errors="replace")


def sweep_logs(run):
    run = Path(run)
    if not run.is_dir():
        raise PlotError(f"the sign-off run folder {run} does not exist")
    return {corner: run / "spec" / "sparam" / corner / "run.log" for corner in CORNERS}


def parse_antenna_calibrations(text, where="the model log"):
    """Per phase: GT at code 8, the worse end code's GT over the offsets and
    the best code's GT, from the model bench's antenna calibration lines."""
    phases = {}
    for line in text.splitlines():
        match = ANTENNA_CAL_LINE.match(line.strip())
        if not match:
            continue
        phase = number(match.group(1), "antenna phase")
        start, end, best = (number(match.group(k), "transducer gain") for k in (5, 6, 7))
        before, after, peak = phases.get(phase, (start, end, best))
        phases[phase] = (start, min(after, end), best)
    if len(phases) < 2:
        raise PlotError(f"{where} holds {len(phases)} antenna phases, too few to plot")
    return {phase: phases[phase] for phase in sorted(phases)}


def model_logs(run):
    run = Path(run)
    return {corner: run / "spec" / "model" / corner / "command.log" for corner in CORNERS}


def frequency_logs(folders):
    """Log of each corner found in the frequency run folders."""
    logs = {}
    for folder in folders:
        folder = Path(folder)
        if not folder.is_dir():
            raise PlotError(f"the frequency run folder {folder} does not exist")
        found = [corner for corner in CORNERS
                 if (folder / "spec" / "frequency" / corner / "run.log").is_file()]
        if not found:
            raise PlotError(f"{folder} holds no spec/frequency/CORNER/run.log")
        for corner in found:
            if corner in logs:
                raise PlotError(f"two frequency run folders hold corner {corner}")
            logs[corner] = folder / "spec" / "frequency" / corner / "run.log"
    if "tt" not in logs:
        raise PlotError("no frequency run folder holds the tt corner")
    return {corner: logs[corner] for corner in CORNERS if corner in logs}


# FIGURES

def new_figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI)
    figure.suptitle(title, fontsize=10)
    for axes in (left, right):
        axes.grid(True, linewidth=0.4, alpha=0.6)
    return figure, left, right


def png_bytes(figure, sources):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    buffer = io.BytesIO()
    description = "Made by python3 -m whetra.datasheet_plots (make datasheet-plots) from " + \
        ", ".join(str(path) for path in sources)
    figure.savefig(buffer, format="png", dpi=DPI,
                   metadata={"Software": "whetra.datasheet_plots", "Description": description})
    plt.close(figure)
    return buffer.getvalue()


def code_figure(sweeps, sources):
    figure, left, right = new_figure("S21 and S11 at 1.8 GHz against bank code")
    codes = list(range(CODES))
    for corner, sweep in sweeps.items():
        colour = COLOURS[corner]
        best = sweep["best"]
        left.plot(codes, sweep["s21"], marker=".", color=colour, label=f"{corner} (best {best})")
        right.plot(codes, sweep["s11"], marker=".", color=colour, label=corner)
        left.plot([best], [sweep["s21"][best]], marker="o", markersize=7, fillstyle="none",
                  color=colour)
        right.plot([best], [sweep["s11"][best]], marker="o", markersize=7, fillstyle="none",
                   color=colour)
    left.set(xlabel="bank code", ylabel="S21 (dB)")
    right.set(xlabel="bank code", ylabel="S11 (dB)")
    for axes in (left, right):
        axes.set_xticks(range(0, CODES, 3))
    left.legend(fontsize=7)
    return png_bytes(figure, sources)


def frequency_figure(results, sources):
    figure, left, right = new_figure("S21 and noise figure at the best code")
    for corner, result in results.items():
        colour = COLOURS[corner]
        gigahertz = [frequency / 1e9 for frequency in result["freq"]]
        left.plot(gigahertz, result["s21"], color=colour, label=f"{corner} (code {result['best']})")
        right.plot(gigahertz, result["nf"], color=colour, label=corner)
    left.set(xlabel="frequency (GHz)", ylabel="S21 (dB)")
    right.set(xlabel="frequency (GHz)", ylabel="noise figure (dB)")
    for axes in (left, right):
        axes.axvline(CENTRE / 1e9, color="grey", linewidth=0.8, linestyle="--")
    left.legend(fontsize=7)
    return png_bytes(figure, sources)


def calibration_figure(record, corner, start, offset_mv, sources):
    figure, left, right = new_figure(
        f"Calibration at {corner}, start code {start}, comparator offset {offset_mv:+g} mV")
    left.step(record["cycle"], record["code"], where="post", color="tab:blue", label="bank code")
    left.step(record["cycle"], record["cal"], where="post", color="tab:orange", linestyle="--",
              label="cal_code")
    if record["done"] is not None:
        left.axvline(record["done"], color="grey", linewidth=0.8, linestyle=":",
                     label=f"done (cycle {record['done']})")
    left.set(xlabel="cycle after reset", ylabel="code", ylim=(-0.5, CODES - 0.5))
    left.set_yticks(range(0, CODES, 3))
    left.legend(fontsize=7)

    microseconds = [time * 1e6 for time in record["time"]]
    right.plot(microseconds, record["hold_a"], color="tab:purple", linewidth=0.9, label="hold_a")
    right.plot(microseconds, record["hold_b"], color="tab:brown", linewidth=0.9, label="hold_b")
    right.axvline(model.T_RELEASE * 1e6, color="grey", linewidth=0.8, linestyle=":",
                  label="reset released")
    right.set(xlabel="time (us)", ylabel="held level (V)")
    right.ticklabel_format(axis="y", useOffset=False)
    right.legend(fontsize=7)
    return png_bytes(figure, sources)


def antenna_figure(results, sources):
    figure, left, right = new_figure("Transducer gain from a VSWR 2:1 antenna, model calibration")
    for corner, phases in results.items():
        colour = COLOURS[corner]
        angles = list(phases)
        left.plot(angles, [value[0] for value in phases.values()], color=colour, linestyle="--",
                  marker=".", label=f"{corner}, code 8")
        left.plot(angles, [value[1] for value in phases.values()], color=colour, marker="o",
                  markersize=3, label=f"{corner}, calibrated")
        right.plot(angles, [value[1] - value[0] for value in phases.values()], color=colour,
                   marker="o", markersize=3, label=corner)
    left.set(xlabel="antenna reflection phase (deg)", ylabel="transducer gain (dB)")
    right.set(xlabel="antenna reflection phase (deg)", ylabel="gain recovered against code 8 (dB)")
    for axes in (left, right):
        axes.set_xticks(range(0, 360, 45))
    # headroom above the curves for the legend
    bottom, top = left.get_ylim()
    left.set_ylim(bottom, top + 0.45 * (top - bottom))
    left.legend(fontsize=6, ncol=2, loc="upper center")
    right.legend(fontsize=7)
    return png_bytes(figure, sources)


# OUTPUT

def write_all(folder, pictures):
    """Every picture is rendered before the first is written, and each is
    written under a temporary name and renamed, so a failure leaves no
    partial set and no truncated file."""
    folder = Path(folder)
    if not folder.is_dir():
        raise PlotError(f"the output folder {folder} does not exist")
    written = []
    try:
        for name, data in pictures.items():
            temporary = folder / f".{name}.part"
            temporary.write_bytes(data)
            written.append(temporary)
        for name in pictures:
            os.replace(folder / f".{name}.part", folder / name)
    finally:
        for temporary in written:
            if temporary.exists():
                temporary.unlink()


def make_plots(run, frequency_folders, trace, corner, start, offset_mv, out):
    if corner not in CORNER_VDD:
        raise PlotError(f"unknown corner {corner}; expected one of {', '.join(CORNERS)}")
    if not 0 <= start < CODES:
        raise PlotError(f"a start code of {start} is outside 0 to {CODES - 1}")

    sweep_paths = sweep_logs(run)
    sweeps = {corner_name: parse_code_sweep(read_text(path), str(path))
              for corner_name, path in sweep_paths.items()}
    frequency_paths = frequency_logs(frequency_folders)
    results = {corner_name: parse_frequency(read_text(path), str(path))
               for corner_name, path in frequency_paths.items()}
    antenna_paths = model_logs(run)
    antennas = {corner_name: parse_antenna_calibrations(read_text(path), str(path))
                for corner_name, path in antenna_paths.items()}
    record = read_calibration(read_text(trace), CORNER_VDD[corner])
    if record["code"][0] != start:
        raise PlotError(f"the trace holds code {record['code'][0]} in reset, not start code {start}")

    sources = {
        "s21_s11_vs_code.png": list(sweep_paths.values()),
        "frequency.png": list(frequency_paths.values()),
        "calibration.png": [Path(trace)],
        "antenna.png": list(antenna_paths.values()),
    }
    pictures = {
        "s21_s11_vs_code.png": code_figure(sweeps, sources["s21_s11_vs_code.png"]),
        "frequency.png": frequency_figure(results, sources["frequency.png"]),
        "calibration.png": calibration_figure(record, corner, start, offset_mv,
                                              sources["calibration.png"]),
        "antenna.png": antenna_figure(antennas, sources["antenna.png"]),
    }
    write_all(out, pictures)
    for name in pictures:
        print(f"wrote {Path(out) / name} from:")
        for path in sources[name]:
            print(f"    {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m whetra.datasheet_plots",
        description="Datasheet plots from a sign-off run, the frequency bench and a calibration trace.")
    parser.add_argument("run", help="sign-off run folder with spec/sparam/CORNER/run.log")
    parser.add_argument("--frequency", nargs="+", required=True, metavar="FOLDER",
                        help="run folders of bench/datasheet.toml's frequency bench")
    parser.add_argument("--trace", required=True, help="calibration trace of the model bench")
    parser.add_argument("--corner", required=True, help="corner of the trace")
    parser.add_argument("--start-code", type=int, required=True, help="start code of the trace")
    parser.add_argument("--offset-mv", type=float, required=True,
                        help="comparator offset of the trace (mV)")
    parser.add_argument("--out", default="doc/plots", help="output folder")
    args = parser.parse_args(argv)
    try:
        make_plots(args.run, args.frequency, args.trace, args.corner, args.start_code,
                   args.offset_mv, args.out)
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

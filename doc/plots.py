# Datasheet curves

import argparse
import math
import subprocess
import sys
from pathlib import Path

WIDTH = 640
HEIGHT = 400
MARGIN = dict(left=70, right=20, top=36, bottom=52)
COLOURS = ["#1f4e9c", "#c0392b", "#2e7d32", "#6a1b9a"]


def read_columns(path, count):
    """Rows of numbers from a text file, at least count columns each."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.replace(",", " ").split()
        if not words or words[0].startswith("#"):
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if not rows:
                continue
            sys.exit(f"{path}:{number}: not a number: {line.strip()}")
        if len(values) < count:
            sys.exit(f"{path}:{number}: {len(values)} columns, need {count}")
        rows.append(values)
    if len(rows) < 2:
        sys.exit(f"{path}: fewer than two rows")
    return rows


def nice_ticks(low, high, count=6):
    span = high - low
    step = 10 ** math.floor(math.log10(span / count))
    for factor in (1, 2, 5, 10):
        if span / (step * factor) <= count:
            step *= factor
            break
    first = math.ceil(low / step) * step
    ticks = []
    value = first
    while value <= high + 1e-9 * span:
        ticks.append(round(value, 12))
        value += step
    return ticks


class Plot:
    def __init__(self, title, xlabel, ylabel, xlog=False, height=HEIGHT, top=0):
        self.title, self.xlabel, self.ylabel, self.xlog = title, xlabel, ylabel, xlog
        self.series = []
        self.height = height
        self.top = top
        self.ylimits = None

    def add(self, xs, ys, label):
        self.series.append((list(xs), list(ys), label))

    def x_of(self, value):
        return math.log10(value) if self.xlog else value

    def draw(self, lines):
        xs = [self.x_of(x) for s in self.series for x in s[0]]
        ys = [y for s in self.series for y in s[1]]
        xlow, xhigh = min(xs), max(xs)
        ylow, yhigh = self.ylimits or (min(ys), max(ys))
        if yhigh == ylow:
            yhigh = ylow + 1
        pad = 0.05 * (yhigh - ylow)
        ylow, yhigh = ylow - pad, yhigh + pad
        left, right = MARGIN["left"], WIDTH - MARGIN["right"]
        top, bottom = self.top + MARGIN["top"], self.top + self.height - MARGIN["bottom"]

        def point(x, y):
            px = left + (self.x_of(x) - xlow) / (xhigh - xlow) * (right - left)
            py = bottom - (min(max(y, ylow), yhigh) - ylow) / (yhigh - ylow) * (bottom - top)
            return f"{px:.1f},{py:.1f}"

        # frame and grid
        lines += ["stroke #999999", "stroke-width 0.5", "fill none"]
        if self.xlog:
            xticks = [10 ** e for e in range(math.ceil(xlow), math.floor(xhigh) + 1)]
        else:
            xticks = nice_ticks(xlow, xhigh)
        yticks = nice_ticks(ylow, yhigh)
        for tick in xticks:
            px = point(tick, ylow).split(",")[0]
            lines.append(f"line {px},{top} {px},{bottom}")
        for tick in yticks:
            py = point(xs[0] if not self.xlog else 10 ** xlow, tick).split(",")[1]
            lines.append(f"line {left},{py} {right},{py}")
        lines += ["stroke black", "stroke-width 1", f"rectangle {left},{top} {right},{bottom}"]

        # curves
        for index, (sx, sy, label) in enumerate(self.series):
            colour = COLOURS[index % len(COLOURS)]
            points = " ".join(point(x, y) for x, y in zip(sx, sy))
            lines += ["fill none", f"stroke {colour}", "stroke-width 1.5", f"polyline {points}"]

        # labels
        lines += ["fill black", "stroke none", "font DejaVu-Sans", "font-size 12"]
        for tick in xticks:
            px = float(point(tick, ylow).split(",")[0])
            text = format_tick(tick)
            lines.append(f"text {px - 4 * len(text):.1f},{bottom + 16} '{text}'")
        for tick in yticks:
            py = float(point(xs[0] if not self.xlog else 10 ** xlow, tick).split(",")[1])
            text = format_tick(tick)
            lines.append(f"text {left - 8 - 7 * len(text)},{py + 4:.1f} '{text}'")
        lines.append(f"text {(left + right) / 2 - 3.3 * len(self.xlabel):.0f},{bottom + 36} '{self.xlabel}'")
        lines.append(f"text 8,{top - 5} '{self.ylabel}'")
        lines += ["font-size 14", f"text {left + 120},{self.top + 16} '{self.title}'"]
        legend_y = top + 16
        for index, (_, _, label) in enumerate(self.series):
            if not label:
                continue
            lines += [f"fill {COLOURS[index % len(COLOURS)]}", "font-size 12",
                      f"text {right - 7 * len(label) - 10},{legend_y} '{label}'"]
            legend_y += 16


def format_tick(value):
    if abs(value) >= 1e9 and value == int(value):
        return f"{value / 1e9:g}G"
    if abs(value) >= 1e6 and value == int(value):
        return f"{value / 1e6:g}M"
    if abs(value) >= 1e3 and value == int(value):
        return f"{value / 1e3:g}k"
    return f"{value:g}"


def write_png(plots, path):
    """Draw the plots one above the other and convert the vector file to PNG."""
    total = sum(plot.height for plot in plots)
    lines = [f"viewbox 0 0 {WIDTH} {total}", "fill white", f"rectangle 0,0 {WIDTH},{total}"]
    for plot in plots:
        plot.draw(lines)
    vector = Path(path).with_suffix(".mvg")
    vector.write_text("\n".join(lines) + "\n")
    subprocess.run(["convert", "-size", f"{WIDTH}x{total}", f"mvg:{vector}", "-strip", str(path)], check=True)
    vector.unlink()
    print(f"wrote {path}")


# loop gain of both phases from the stab bench's tables
def loop_gain(folder, out):
    magnitude = Plot("First integrator loop gain, extracted", "frequency (Hz)", "dB", xlog=True, height=300)
    phase = Plot("", "frequency (Hz)", "degrees", xlog=True, height=300, top=300)
    for number in (1, 2):
        rows = read_columns(Path(folder) / f"loop_ph{number}.txt", 4)
        magnitude.add([r[0] for r in rows], [r[1] for r in rows], f"phase {number}")
        phase.add([r[0] for r in rows], [r[3] for r in rows], f"phase {number}")
    write_png([magnitude, phase], out)


# largest step and its mirror from the settle deck
def settling(folder, out):
    rows = read_columns(Path(folder) / "settle_u1.txt", 2)
    plot = Plot("First integrator, largest step and its mirror, extracted", "time (us)", "U1 differential (V)")
    plot.add([1e6 * r[0] for r in rows], [r[1] for r in rows], "")
    write_png([plot], out)


# model output spectrum
def spectrum(path, out):
    rows = [r for r in read_columns(path, 2) if r[0] > 0]
    plot = Plot("Model output spectrum, -6 dBFS", "frequency (Hz)", "dBFS", xlog=True)
    plot.add([r[0] for r in rows], [r[1] for r in rows], "")
    plot.ylimits = (max(-160.0, min(r[1] for r in rows)), 0.0)
    write_png([plot], out)


# SNDR against input level
def sweep(path, out):
    rows = read_columns(path, 2)
    plot = Plot("Model SNDR in 10 kHz against input level", "input level (dBFS)", "SNDR (dB)")
    plot.add([r[0] for r in rows], [r[1] for r in rows], "")
    write_png([plot], out)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from run outputs")
    parser.add_argument("--stab", help="stab1 run folder with loop_ph1.txt and loop_ph2.txt")
    parser.add_argument("--settle", help="settle run folder with settle_u1.txt")
    parser.add_argument("--spectrum", help="model spectrum table: frequency, dBFS")
    parser.add_argument("--sweep", help="SNDR table: level in dBFS, SNDR in dB")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    drawn = 0
    if arguments.stab:
        loop_gain(arguments.stab, out / "integ1_loop_gain.png")
        drawn += 1
    if arguments.settle:
        settling(arguments.settle, out / "integ1_settling.png")
        drawn += 1
    if arguments.spectrum:
        spectrum(arguments.spectrum, out / "model_spectrum.png")
        drawn += 1
    if arguments.sweep:
        sweep(arguments.sweep, out / "model_sndr_level.png")
        drawn += 1
    if drawn == 0:
        parser.error("name at least one run output")


if __name__ == "__main__":
    main()

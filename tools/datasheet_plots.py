#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_plots.py  generates the datasheet plots from doc/data
# ----------------------------------------------------------------------------

# Neither python3 nor $PYTHON_EXE has matplotlib, so the plots are drawn as
# shapes and texts in a KLayout view and saved from it, like the layout plot.

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy
import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
DATA = ROOT / "doc/data"
PLOTS = ROOT / "doc/plots"

# ---------------------------------------------------------------- page
WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, BOTTOM, TOP = 80, 622, 48, 352
OVERSAMPLING = 3
CHARACTER = 7.7                                      # width of a label character, px
SCALE = 1000                                         # database units a pixel

BLACK, GREY, LIGHT = 0x000000, 0x808080, 0xdddddd
CORNER_COLOURS = {"tt": 0x1f5fa8, "slow": 0xc0392b, "fast": 0x2e8b3e}
OTHER_COLOURS = [0x8e44ad, 0xd68910, 0x17a5a5, 0x7f7f7f]

FRAME_S = 10e-3
SIGNAL_HZ = 3.0


class PlotError(Exception):
    pass


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path.name


# ---------------------------------------------------------------- tables
def read_table(name, columns):
    """Comment figures ('# name = value') and rows of doc/data/NAME.csv, checked for the named columns."""
    path = DATA / name
    if not path.is_file():
        raise PlotError(f"{shown(path)}: no such file")
    figures, lines = {}, []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            key, equals, value = line[1:].partition(" = ")
            if equals and key.strip().isidentifier():
                try:
                    figures[key.strip()] = float(value)
                except ValueError:
                    figures[key.strip()] = value.strip()
        elif line.strip():
            lines.append(line)
    rows = list(csv.DictReader(lines))
    if not rows:
        raise PlotError(f"{shown(path)} holds no rows")
    missing = [column for column in columns if column not in rows[0]]
    if missing:
        raise PlotError(f"{shown(path)} lacks the columns {', '.join(missing)}")
    return figures, rows


def numbers(rows, column, name):
    try:
        values = [float(row[column]) for row in rows]
    except (TypeError, ValueError):
        raise PlotError(f"{name}: column {column} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise PlotError(f"{name}: column {column} holds a value that is not finite")
    return values


def figure(figures, key, name):
    if key not in figures:
        raise PlotError(f"{name} lacks its '{key} = ...' line")
    return figures[key]


# ---------------------------------------------------------------- axes
def nice_step(span, count):
    raw = span / max(count, 1)
    power = 10 ** math.floor(math.log10(raw))
    for factor in (1, 2, 5, 10):
        if factor * power >= raw:
            return factor * power
    return 10 * power


def padded(values, share=0.08, least_span=0.0):
    low, high = min(values), max(values)
    span = max(high - low, least_span, 1e-12 * max(abs(low), abs(high), 1.0))
    middle = (low + high) / 2
    return middle - span * (0.5 + share), middle + span * (0.5 + share)


def label(value, step):
    decimals = max(0, -math.floor(math.log10(step) + 1e-9))
    text = f"{value:.{decimals}f}"
    return "0" if float(text) == 0 else text


def decade_label(power):
    if -2 <= power <= 5:
        return {3: "1k", 4: "10k", 5: "100k"}.get(power, f"{10.0 ** power:g}")
    return f"1e{power}"


class Plot:
    """One 640 x 400 plot: axes, curves, markers, bars and a legend, saved through a KLayout view."""

    def __init__(self, title, x_label, y_label, x_range, y_range, x_log=False, y_log=False, y_step=None):
        self.x_range, self.y_range, self.x_log, self.y_log = x_range, y_range, x_log, y_log
        self.y_step = y_step
        self.view = lay.LayoutView()
        cellview = self.view.cellview(self.view.create_layout(True))
        self.layout = cellview.layout()
        self.layout.dbu = 1 / SCALE
        self.cell = self.layout.create_cell("plot")
        cellview.cell = self.cell
        self.layers = {}
        self.box = db.Region(db.Box(LEFT * SCALE, BOTTOM * SCALE, RIGHT * SCALE, TOP * SCALE))
        self.legend_entries = []
        self.level = 0
        self.occupied = []

        # Grid first, since later layers are drawn over earlier ones
        self.layer(LIGHT)
        self.axes()
        self.text(title, (LEFT + RIGHT) / 2, HEIGHT - 14, "center")
        self.text(x_label, (LEFT + RIGHT) / 2, 10, "center")
        self.text(y_label, LEFT - 50, TOP + 14, "left")

    # ------------------------------------------------------------ coordinates
    def px(self, value):
        low, high = self.x_range
        if self.x_log:
            value, low, high = math.log10(value), math.log10(low), math.log10(high)
        return LEFT + (value - low) / (high - low) * (RIGHT - LEFT)

    def py(self, value):
        low, high = self.y_range
        if self.y_log:
            value, low, high = math.log10(max(value, 1e-300)), math.log10(low), math.log10(high)
        return BOTTOM + (value - low) / (high - low) * (TOP - BOTTOM)

    # ------------------------------------------------------------ shapes
    def layer(self, fill, frame=None):
        key = (fill, fill if frame is None else frame, self.level)
        if key not in self.layers:
            number = len(self.layers) + 1
            properties = lay.LayerProperties()
            properties.source_layer, properties.source_datatype = number, 0
            properties.fill_color, properties.frame_color = key[:2]
            properties.dither_pattern = 0
            properties.width = 1
            self.view.insert_layer(self.view.end_layers(), properties)
            self.layers[key] = self.layout.layer(number, 0)
        return self.layers[key]

    def put(self, region, colour, frame=None, clip=True):
        if clip:
            region = region & self.box
        self.cell.shapes(self.layer(colour, frame)).insert(region)

    def polyline(self, points, colour, width=1.5, clip=True):
        if len(points) < 2:
            return
        path = db.DPath([db.DPoint(x, y) for x, y in points], width, width / 2, width / 2, True)
        self.put(db.Region(path.to_itype(1 / SCALE)), colour, clip=clip)

    def dashed(self, points, colour, width=1.5, dash=7.0, gap=4.0):
        pieces, current, left, on = [], [points[0]], dash, True
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            length = math.hypot(x1 - x0, y1 - y0)
            done = 0.0
            while length - done > left:
                done += left
                point = (x0 + (x1 - x0) * done / length, y0 + (y1 - y0) * done / length)
                if on:
                    pieces.append(current + [point])
                current, on = [point], not on
                left = dash if on else gap
            left -= length - done
            current.append((x1, y1))
        if on:
            pieces.append(current)
        for piece in pieces:
            self.polyline(piece, colour, width)

    def text(self, string, x, y, align="left", vertical="center"):
        text = db.DText(string, db.DTrans(db.DTrans.R0, x, y))
        text.halign = {"left": 0, "center": 1, "right": 2}[align]
        text.valign = {"top": 0, "center": 1, "bottom": 2}[vertical]
        self.cell.shapes(self.layer(BLACK)).insert(text.to_itype(1 / SCALE))

    # ------------------------------------------------------------ axes
    def ticks(self, low, high, log, count, step=None):
        if log:
            powers = range(math.ceil(math.log10(low) - 1e-9), math.floor(math.log10(high) + 1e-9) + 1)
            return [(10.0 ** power, decade_label(power)) for power in powers]
        step = step or nice_step(high - low, count)
        first = math.ceil(low / step - 1e-9)
        values = [index * step for index in range(first, math.floor(high / step + 1e-9) + 1)]
        return [(value, label(value, step)) for value in values]

    def minor(self, low, high):
        return [m * 10.0 ** power for power in range(math.floor(math.log10(low)), math.ceil(math.log10(high)) + 1)
                for m in range(2, 10) if low < m * 10.0 ** power < high]

    def axes(self):
        for value, text in self.ticks(*self.x_range, self.x_log, 7):
            x = self.px(value)
            self.polyline([(x, BOTTOM), (x, TOP)], LIGHT, 1.0)
            self.polyline([(x, BOTTOM), (x, BOTTOM + 5)], BLACK, 1.0)
            self.text(text, x, BOTTOM - 7, "center", "top")
        for value, text in self.ticks(*self.y_range, self.y_log, 6, self.y_step):
            y = self.py(value)
            self.polyline([(LEFT, y), (RIGHT, y)], LIGHT, 1.0)
            self.polyline([(LEFT, y), (LEFT + 5, y)], BLACK, 1.0)
            self.text(text, LEFT - 6, y, "right")
        if self.x_log:
            for value in self.minor(*self.x_range):
                self.polyline([(self.px(value), BOTTOM), (self.px(value), BOTTOM + 3)], BLACK, 1.0)
        if self.y_log:
            for value in self.minor(*self.y_range):
                self.polyline([(LEFT, self.py(value)), (LEFT + 3, self.py(value))], BLACK, 1.0)
        frame = [(LEFT, BOTTOM), (RIGHT, BOTTOM), (RIGHT, TOP), (LEFT, TOP), (LEFT, BOTTOM)]
        self.polyline(frame, BLACK, 1.0, clip=False)

    # ------------------------------------------------------------ data
    def occupy(self, points):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            steps = max(1, int(math.hypot(x1 - x0, y1 - y0) / 4))
            self.occupied += [(x0 + (x1 - x0) * k / steps, y0 + (y1 - y0) * k / steps) for k in range(steps)]
        self.occupied += points[-1:]

    def curve(self, xs, ys, colour, width=1.5, dashed=False, name=None):
        points = [(self.px(x), self.py(y)) for x, y in zip(xs, ys)]
        self.occupy(points)
        (self.dashed if dashed else self.polyline)(points, colour, width)
        if name:
            self.legend_entries.append((name, colour, "dashed" if dashed else "line", None))

    def markers(self, xs, ys, colour, shape="square", name=None, line=False):
        for x, y in zip(xs, ys):
            point = (self.px(x), min(max(self.py(y), BOTTOM), TOP))
            self.marker(*point, colour, shape)
            self.occupied += [(point[0] + dx, point[1] + dy) for dx in (-4, 4) for dy in (-4, 4)]
        if name:
            self.legend_entries.append((name, colour, "line" if line else None, shape))

    def marker(self, x, y, colour, shape):
        size = 3.5
        if shape == "square":
            self.put(db.Region(db.DBox(x - size, y - size, x + size, y + size).to_itype(1 / SCALE)), colour, clip=False)
        elif shape == "circle":
            outer = db.Region(db.DPolygon.ellipse(db.DBox(x - size, y - size, x + size, y + size), 24).to_itype(1 / SCALE))
            inner = db.Region(db.DPolygon.ellipse(db.DBox(x - size + 1.5, y - size + 1.5, x + size - 1.5,
                                                          y + size - 1.5), 24).to_itype(1 / SCALE))
            self.put(outer - inner, colour, clip=False)
        else:
            self.polyline([(x - size, y - size), (x + size, y + size)], colour, 1.5, clip=False)
            self.polyline([(x - size, y + size), (x + size, y - size)], colour, 1.5, clip=False)

    def bars(self, edges, counts, colour, frame):
        for low, high, count in zip(edges, edges[1:], counts):
            if count > 0:
                box = db.DBox(self.px(low), self.py(0), self.px(high), self.py(count))
                self.occupy([(box.left, box.top), (box.right, box.top)])
                self.put(db.Region(box.to_itype(1 / SCALE)), colour, frame)

    def vertical(self, x, colour, dashed=False, name=None):
        self.curve([x, x], [self.y_range[0], self.y_range[1]], colour, 1.5, dashed, name)

    def legend(self):
        if not self.legend_entries:
            return

        # Own layers, created last, so that the legend lies over the curves
        self.level = 1
        width = 34 + CHARACTER * max(len(name) for name, *_ in self.legend_entries)
        height = 16 * len(self.legend_entries) + 6

        # The corner of the plot that hides the fewest drawn points
        places = [(RIGHT - 8 - width, TOP - 8), (LEFT + 8, TOP - 8), (RIGHT - 8 - width, BOTTOM + 8 + height),
                  (LEFT + 8, BOTTOM + 8 + height)]
        x, y = min(places, key=lambda place: sum(place[0] - 3 <= px <= place[0] + width + 3 and
                                                 place[1] - height - 3 <= py <= place[1] + 3
                                                 for px, py in self.occupied))
        self.put(db.Region(db.DBox(x, y - height, x + width, y).to_itype(1 / SCALE)), 0xffffff, GREY, clip=False)
        for index, (name, colour, line, shape) in enumerate(self.legend_entries):
            row = y - 11 - 16 * index
            if line == "line":
                self.polyline([(x + 6, row), (x + 26, row)], colour, 1.5, clip=False)
            elif line == "dashed":
                self.dashed([(x + 4, row), (x + 28, row)], colour, 1.5, 5.0, 3.0)
            if shape:
                self.marker(x + 16, row, colour, shape)
            self.text(name, x + 32, row)

    def save(self, name):
        self.legend()
        view = self.view
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("cell-box-visible", "false")
        view.set_config("text-visible", "true")
        view.set_config("text-color", "#000000")
        view.set_config("text-font", "0")
        view.max_hier()
        PLOTS.mkdir(parents=True, exist_ok=True)
        path = PLOTS / name
        view.save_image_with_options(str(path), WIDTH, HEIGHT, 0, OVERSAMPLING, 0, db.DBox(0, 0, WIDTH, HEIGHT), False)
        if not path.is_file() or path.stat().st_size == 0:
            raise PlotError(f"{shown(path)} was not written")
        print(f"wrote {shown(path)}")


def colour_of(corner, others):
    if corner in CORNER_COLOURS:
        return CORNER_COLOURS[corner]
    if corner not in others:
        others[corner] = OTHER_COLOURS[len(others) % len(OTHER_COLOURS)]
    return others[corner]


# ---------------------------------------------------------------- balance against supply
def balance_plot(target):
    name = "balance_supply.csv"
    _, rows = read_table(name, ("corner", "vdd_v", "temp_c", "ratio_pct"))
    supplies, ratios = numbers(rows, "vdd_v", name), numbers(rows, "ratio_pct", name)
    plot = Plot("Balance ratio against supply, ring pair schematic at the 4.0 pF code", "supply (V)", "ratio (%)",
                padded(supplies, 0.04), padded(ratios, 0.15, 0.05))
    others = {}
    for corner in dict.fromkeys(row["corner"] for row in rows):
        points = sorted((supply, ratio) for row, supply, ratio in zip(rows, supplies, ratios) if row["corner"] == corner)
        temp = next(row["temp_c"] for row in rows if row["corner"] == corner)
        colour = colour_of(corner, others)
        plot.curve(*zip(*points), colour)
        low, high = min(ratio for _, ratio in points), max(ratio for _, ratio in points)
        plot.markers(*zip(*points), colour, "square",
                     f"{corner}, {temp} C: {low:.3f} to {high:.3f} %", line=True)
    plot.save(target)


# ---------------------------------------------------------------- balance under mismatch
def mismatch_plot(target):
    name = "balance_mismatch.csv"
    figures, rows = read_table(name, ("sample", "ratio_pct"))
    ratios = numpy.array(numbers(rows, "ratio_pct", name))
    mean, sigma = ratios.mean(), ratios.std(ddof=1) if len(ratios) > 1 else 0.0
    # The header holds six digits.
    for value, key in ((mean, "mean_pct"), (sigma, "sigma_pct")):
        if abs(value - figure(figures, key, name)) > 1e-5 * abs(value):
            raise PlotError(f"{name}: its rows give {key} {value:.6g}, its header {figure(figures, key, name)}")

    step = nice_step(ratios.max() - ratios.min(), 10)
    edges = numpy.arange(math.floor(ratios.min() / step) * step, ratios.max() + step, step)
    counts, _ = numpy.histogram(ratios, edges)
    x_range = (edges[0] - step, edges[-1] + step)
    plot = Plot(f"Balance ratio under mismatch, tt, {len(ratios)} samples", f"ratio (%), bins of {step:g} %", "samples",
                x_range, (0, math.ceil(1.45 * max(counts)) + 1))
    plot.bars(list(edges), list(counts), 0xb7cde8, CORNER_COLOURS["tt"])
    plot.vertical(mean, BLACK, name=f"mean {mean:.3f} %")
    plot.vertical(mean - sigma, BLACK, dashed=True, name=f"mean +/- sigma, sigma {sigma:.3f} %")
    plot.vertical(mean + sigma, BLACK, dashed=True)
    plot.save(target)


# ---------------------------------------------------------------- noise spectrum
def noise_plot(target):
    name = "noise_spectrum.csv"
    columns = ("frequency_hz", "charge_a2hz", "charge_fit_a2hz", "discharge_a2hz", "discharge_fit_a2hz")
    figures, rows = read_table(name, columns)
    frequency, charge, charge_fit, discharge, discharge_fit = (numbers(rows, column, name) for column in columns)
    densities = charge + charge_fit + discharge + discharge_fit
    if min(densities) <= 0 or min(frequency) <= 0:
        raise PlotError(f"{name}: a frequency or density is not positive")
    low, high = math.floor(math.log10(min(densities))), math.ceil(math.log10(max(densities)))
    conditions = str(figure(figures, "conditions", name)).split(", cap")[0]
    referred = figure(figures, "input_noise_ff", name)
    corner = figure(figures, "corner", name)
    plot = Plot(f"Stage current noise, {corner} ({conditions}), {referred:.3f} fF input-referred",
                "frequency (Hz)", "noise density (A^2/Hz)", (min(frequency), max(frequency)),
                (10.0 ** low, 10.0 ** high), x_log=True, y_log=True)
    for half, device, measured, fit, colour in (("charge", "pfet", charge, charge_fit, CORNER_COLOURS["tt"]),
                                                ("discharge", "nfet", discharge, discharge_fit,
                                                 CORNER_COLOURS["slow"])):
        white, flicker = figure(figures, f"{half}_white_a2hz", name), figure(figures, f"{half}_flicker_a2", name)
        error = figure(figures, f"{half}_fit_error_pct", name)
        plot.curve(frequency, measured, colour, 2.0, name=f"{half} ({device}), .noise")
        plot.curve(frequency, fit, colour, 1.5, dashed=True,
                   name=f"fit {white:.2e} + {flicker:.2e} / f, {error:.1f} % rms")
    plot.save(target)


# ---------------------------------------------------------------- model output spectrum
def sine_fit_sndr(readings):
    """SNDR in dB of a sine, cosine and offset fitted at the test tone over the record's whole periods."""
    periods = math.floor(len(readings) * FRAME_S * SIGNAL_HZ + 1e-9)
    used = numpy.asarray(readings[:math.floor(periods / (FRAME_S * SIGNAL_HZ) + 1e-9)])
    phase = 2 * math.pi * SIGNAL_HZ * FRAME_S * numpy.arange(len(used))
    basis = numpy.column_stack([numpy.sin(phase), numpy.cos(phase), numpy.ones(len(used))])
    coefficients, *_ = numpy.linalg.lstsq(basis, used, rcond=None)
    residue = used - basis @ coefficients
    amplitude = math.hypot(coefficients[0], coefficients[1])
    return 10 * math.log10(amplitude ** 2 / 2 / numpy.mean(residue ** 2))


def model_plot(target):
    name = "model_record.csv"
    figures, rows = read_table(name, ("conversion", "reading_ff", "range", "fault"))
    readings = numpy.array(numbers(rows, "reading_ff", name))
    if [int(row["conversion"]) for row in rows] != list(range(len(rows))):
        raise PlotError(f"{name}: conversions are not numbered 0 to {len(rows) - 1}")
    sndr = sine_fit_sndr(readings)
    printed = figure(figures, "bench_sndr_db", name)
    if abs(sndr - printed) > 0.01:
        raise PlotError(f"{name}: SNDR {sndr:.3f} dB from the record, {printed:.3f} dB printed by the bench")
    flagged = sum(max(pair) > 0 for pair in zip(numbers(rows, "range", name), numbers(rows, "fault", name)))

    # Hann-windowed spectrum, the tone's bin at 0 dB
    count = len(readings)
    window = 0.5 - 0.5 * numpy.cos(2 * numpy.pi * numpy.arange(count) / count)
    spectrum = numpy.abs(numpy.fft.rfft((readings - readings.mean()) * window)) ** 2
    frequency = numpy.fft.rfftfreq(count, FRAME_S)
    tone = int(numpy.argmin(numpy.abs(frequency - SIGNAL_HZ)))
    level = 10 * numpy.log10(numpy.maximum(spectrum / spectrum[tone], 1e-30))
    floor = math.floor(min(level[1:].min(), -80) / 20) * 20

    corner = figure(figures, "corner", name)
    title = f"Model output spectrum, {corner}, {count} conversions: SNDR {sndr:.1f} dB"
    plot = Plot(title, "frequency (Hz)", "power (dB against the 3 Hz tone)", (0, frequency[-1]), (floor, 10),
                y_step=20)
    plot.curve(frequency[1:], level[1:], CORNER_COLOURS["tt"], 1.2,
               name=f"Hann window, 280 fF pp at 4.0 pF{f', {flagged} flagged' if flagged else ''}")
    plot.save(target)


# ---------------------------------------------------------------- transfer error
def transfer_plot(target):
    name = "transfer.csv"
    columns = ("corner", "sensor_pf", "source", "code", "count", "range", "fault", "reading_pf", "error_ff")
    _, rows = read_table(name, columns)
    sensors = numbers(rows, "sensor_pf", name)
    flagged = [row["range"].strip() == "1" or row["fault"].strip() == "1" for row in rows]
    errors = []
    for row, flag in zip(rows, flagged):
        try:
            errors.append(float(row["error_ff"]))
        except ValueError:
            if not flag:
                raise PlotError(f"{name}: {row['corner']} {row['sensor_pf']} pF has no error and no flag") from None
            errors.append(math.nan)
    sources = {row["source"] for row in rows}
    if not sources <= {"model", "transistors"}:
        raise PlotError(f"{name}: source {', '.join(sorted(sources - {'model', 'transistors'}))} is unknown")

    finite = [error for error in errors if math.isfinite(error)] or [0.0]
    plot = Plot("Reading error against sensor capacitance", "sensor (pF)", "error (fF)",
                padded(sensors, 0.06, 1.0), padded(finite + [0.0], 0.15, 4.0))
    plot.curve(plot.x_range, (0, 0), GREY, 1.0)
    others = {}
    series = dict.fromkeys((row["corner"], row["source"]) for row in rows)
    for corner, source in series:
        picked = sorted((sensor, error) for row, sensor, error, flag in zip(rows, sensors, errors, flagged)
                        if (row["corner"], row["source"]) == (corner, source) and not flag)
        colour = colour_of(corner, others)
        if source == "model" and len(picked) > 1:
            plot.curve(*zip(*picked), colour, 1.0)
        if picked:
            plot.markers(*zip(*picked), colour, "circle" if source == "model" else "square",
                         f"{corner}, {source}", line=source == "model" and len(picked) > 1)
    marked = [(sensor, error if math.isfinite(error) else plot.y_range[0])
              for sensor, error, flag in zip(sensors, errors, flagged) if flag]
    if marked:
        plot.markers(*zip(*marked), BLACK, "cross", "range or fault")
    plot.save(target)


# ---------------------------------------------------------------- main
PLOTS_MADE = {
    "balance_supply.png":   (balance_plot,  "balance_supply.csv"),
    "balance_mismatch.png": (mismatch_plot, "balance_mismatch.csv"),
    "noise_spectrum.png":   (noise_plot,    "noise_spectrum.csv"),
    "model_spectrum.png":   (model_plot,    "model_record.csv"),
    "transfer_error.png":   (transfer_plot, "transfer.csv"),
}


def main(arguments):
    global DATA, PLOTS
    parser = argparse.ArgumentParser(description="draw doc/plots/*.png from the tables in doc/data")
    parser.add_argument("plots", nargs="*", help="some of " + ", ".join(PLOTS_MADE))
    parser.add_argument("--data", help="folder of the tables, in place of doc/data")
    parser.add_argument("--out", help="folder of the plots, in place of doc/plots")
    options = parser.parse_args(arguments)
    DATA = Path(options.data).resolve() if options.data else DATA
    PLOTS = Path(options.out).resolve() if options.out else PLOTS

    # The transfer table comes from a separate run and is drawn once it is there.
    wanted = options.plots or [plot for plot in PLOTS_MADE
                               if plot != "transfer_error.png" or (DATA / PLOTS_MADE[plot][1]).is_file()]
    unknown = [plot for plot in wanted if plot not in PLOTS_MADE]
    if unknown:
        raise PlotError(f"no plot named {', '.join(unknown)}")
    for plot in wanted:
        PLOTS_MADE[plot][0](plot)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

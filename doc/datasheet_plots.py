#!/usr/bin/env python3
"""Figures and the characteristics table of the datasheet, from the folder of one sign-off run."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

import numpy as np

PLOTS = ("inl", "transfer", "conversion", "phase_output")
LOGIC_THRESHOLD = 0.5
CODE_BITS = [f"b{bit}" for bit in range(11, -1, -1)]
CONVERSION_COLUMNS = ["time", "clock", "out", "reset_v", "valid_v", *CODE_BITS]
TRANSFER_1024_COLUMNS = ["code", "transition_v", "dnl_lsb", "inl_lsb"]
TRANSFER_64_COLUMNS = ["vin_v", "code"]
AGREEMENT_COLUMNS = ["vin_v", "model_code", "transistor_code"]
AGREEMENT_FIGURE = "conversion.code_diff"
CHARGE_COLUMNS = ["vin_v", "decision", "charge", "error_ppm"]
VALUES_COLUMNS = ["row", "where", "value", "unit", "netlist"]
CONVERSION_VIN = 0.3


class DatasheetError(Exception):
    pass


def read_csv(path, columns, blank=()):
    """Named float columns of a csv file with a header line, with empty cells allowed in blank."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise DatasheetError(f"{path}: empty file")
    names = [name.strip() for name in rows[0]]
    missing = [name for name in columns if name not in names]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    body = [row for row in rows[1:] if any(cell.strip() for cell in row)]
    if not body:
        raise DatasheetError(f"{path}: no data rows")
    if any(len(row) != len(names) for row in body):
        raise DatasheetError(f"{path}: a row does not have {len(names)} fields")

    # extra columns that are not numbers (a corner name, say) are left out
    table = {}
    for index, name in enumerate(names):
        try:
            column = np.array([np.nan if name in blank and not row[index].strip() else float(row[index])
                               for row in body])
        except ValueError as error:
            if name in columns:
                raise DatasheetError(f"{path}: unreadable value in column {name} ({error})") from None
            continue
        if name in columns and not np.all(np.isfinite(column[~np.isnan(column)] if name in blank else column)):
            raise DatasheetError(f"{path}: a value in column {name} is not a finite number")
        if name in columns and np.all(np.isnan(column)):
            raise DatasheetError(f"{path}: column {name} is empty")
        table[name] = column
    return table


def read_wrdata(path, columns):
    """Named columns of an ngspice wrdata table with one scale and a line of vector names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open() as handle:
        names = ["time", *handle.readline().split()[1:]]
        missing = [name for name in columns if name not in names]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)}")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise DatasheetError(f"{path}: unreadable row ({error})") from None
    if len(data) < 2 or data.shape[1] != len(names):
        raise DatasheetError(f"{path}: rows do not match the {len(names)} columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path}: time does not increase")
    return {name: data[:, names.index(name)] for name in columns}


def read_values(run):
    """Rows of spec/values.csv as a list of dicts, values as floats."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [name for name in VALUES_COLUMNS if name not in (reader.fieldnames or [])]
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(missing)}")
        rows = list(reader)
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: unreadable value in row {row['row']} at {row['where']}") from None
    return rows


def read_config(path):
    """Corners and spec rows of a signoff configuration, with its included files."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, specs = [], []
    # included paths are relative to the project, one level above signoff/
    include = config.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        inner_corners, inner_specs = read_config(path.parent.parent / name)
        corners += inner_corners
        specs += inner_specs
    corners += [corner["name"] for corner in config.get("corner", [])]
    specs += config.get("spec", [])
    return corners, specs


def corner_of(where):
    """Corner name of a values.csv 'where' entry such as 'ff_hot sample 9'."""
    return where.split()[0]


def worst(values, spec):
    """The value with the least margin to the row's limits."""
    if not values:
        raise DatasheetError(f"no value for row {spec['name']}")
    margins = []
    for value in values:
        margin = []
        if "max" in spec:
            margin.append(spec["max"] - value)
        if "min" in spec:
            margin.append(value - spec["min"])
        if not margin:
            raise DatasheetError(f"row {spec['name']} has neither min nor max")
        margins.append(min(margin))
    return values[int(np.argmin(margins))]


def number(value):
    return f"{value:.4g}"


def netlist_of(run, spec, found):
    """What a row was measured on: the model, or signoff's label refined by the cell files.

    signoff labels every row of a models configuration as schematic, even where the bench's
    cells.spice carries an extracted block, so the cell files of the row's bench are read too.
    """
    bench = spec.get("figure", "").split(".")[0]
    if bench == "model":
        return "model"
    extracted = set()
    for path in sorted((Path(run) / "spec" / bench).glob("*/cells.spice")):
        for line in path.read_text().splitlines()[:20]:
            if line.startswith("*") and ", extracted by" in line:
                extracted.add(line[1:].split(",")[0].strip())
    label = f"{', '.join(sorted(extracted))} extracted" if extracted else ", ".join(sorted({row["netlist"] for row in found}))
    return f"model against transistors, {label}" if spec.get("figure") == AGREEMENT_FIGURE else label


def characteristics(config, run):
    """The characteristics table as markdown, one line a row, worst sample at each corner."""
    corners, specs = read_config(config)
    if not corners:
        raise DatasheetError(f"{config}: no corners")
    rows = read_values(run)
    lines = [
        f"| Parameter | Min | Max | Unit | {' | '.join(corners)} | Netlist |",
        "|---|---|---|---|" + "---|" * len(corners) + "---|",
    ]
    for spec in specs:
        found = [row for row in rows if row["row"] == spec["name"]]
        cells = []
        for corner in corners:
            values = [row["value"] for row in found if corner_of(row["where"]) == corner]
            if values:
                cells.append(number(worst(values, spec)))
            elif "corners" in spec and corner not in spec["corners"]:
                cells.append("")
            else:
                cells.append("not measured")
        netlists = [netlist_of(run, spec, found)] if found else ["not measured"]
        about = spec.get("about", spec["name"]) + (" (stretch)" if spec.get("stretch") else "")
        low = number(spec["min"]) if "min" in spec else ""
        high = number(spec["max"]) if "max" in spec else ""
        lines.append(f"| {about} | {low} | {high} | {spec.get('unit', '')} | {' | '.join(cells)} | {', '.join(netlists)} |")
    return "\n".join(lines)


def netlist_source(folder):
    """How a transistor bench's cells were netlisted, from the header of its cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    extracted = []
    for line in path.read_text().splitlines()[:20]:
        if line.startswith("*") and ", extracted by" in line:
            extracted.append(line[1:].split(",")[0].strip())
    if extracted:
        return f"transistors, {', '.join(extracted)} extracted, other blocks schematic"
    return "transistor schematic"


def decode(table, index):
    code = 0
    for name in CODE_BITS:
        code = 2 * code + int(table[name][index] > LOGIC_THRESHOLD)
    return code


def rising(signal):
    high = signal > LOGIC_THRESHOLD
    return np.nonzero(np.diff(high.astype(int)) == 1)[0] + 1


def conversion_code(table, settle=20e-9):
    """The code presented with the first rise of valid, read once the bits have settled."""
    valid = rising(table["valid_v"])
    if len(valid) == 0:
        raise DatasheetError("valid never rose")
    index = np.searchsorted(table["time"], table["time"][valid[0]] + settle)
    if index >= len(table["time"]):
        raise DatasheetError("the table ends before the code settles")
    return decode(table, index), table["time"][valid[0]]


def row_figures(run, name):
    """A row's value at each corner from spec/values.csv, worst of any samples by magnitude."""
    figures = {}
    for row in read_values(run):
        if row["row"] == name:
            corner = corner_of(row["where"])
            figures[corner] = max(figures.get(corner, 0.0), abs(row["value"]))
    return figures


def conversion_codes(run, corners):
    """The conversion bench's 64-cycle code at 0.3 Vr at each corner, from spec/values.csv."""
    codes = {}
    for row in read_values(run):
        if row["row"] in ("conversion_corners", "conversion_typ"):
            codes[corner_of(row["where"])] = row["value"]
    missing = [corner for corner in corners if corner not in codes]
    if missing:
        raise DatasheetError(f"{Path(run) / 'spec' / 'values.csv'}: no conversion code at {', '.join(missing)}")
    return codes


def output_columns(table, path):
    names = [name for name in table if name.startswith("out")]
    if not names:
        raise DatasheetError(f"{path}: no output column (a name starting with out)")
    return names


def footer(figure, label, source):
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.005, f"{source}\nrun: {label}, drawn by doc/datasheet_plots.py",
                fontsize=7, color="0.35", ha="left", va="bottom")


def plot_inl(run, corners, label, pyplot):
    tables = {corner: read_csv(Path(run) / "spec" / "model" / corner / "transfer_1024.csv", TRANSFER_1024_COLUMNS,
                               blank=("transition_v", "dnl_lsb", "inl_lsb"))
              for corner in corners}
    figures = row_figures(run, "inl_10b")

    # transition 1 sits on the stored threshold and is left out of the fit, so code 1 is not drawn
    tables = {corner: {name: column[table["code"] >= 2] for name, column in table.items()}
              for corner, table in tables.items()}
    figure, (inl_axis, dnl_axis) = pyplot.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner, table in tables.items():
        row = f", inl_10b {figures[corner]:.3g} LSB" if corner in figures else ""
        inl_axis.plot(table["code"], table["inl_lsb"], lw=0.8, label=f"{corner}{row}")
        dnl_axis.plot(table["code"], table["dnl_lsb"], lw=0.8, label=corner)
    inl_axis.set_ylabel("INL (LSB)")
    dnl_axis.set_ylabel("DNL (LSB)")
    dnl_axis.set_xlabel("code, N = 1,024")
    for axis in (inl_axis, dnl_axis):
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=7)
    inl_axis.set_title("INL and DNL over a 1,024-cycle conversion, endpoint fit")
    footer(figure, label, "model")
    return figure


def plot_transfer(run, corners, label, pyplot):
    models = {corner: read_csv(Path(run) / "spec" / "model" / corner / "transfer_64.csv", TRANSFER_64_COLUMNS)
              for corner in corners}
    agreements = {corner: read_csv(Path(run) / "spec" / "conversion" / corner / "agreement.csv", AGREEMENT_COLUMNS)
                  for corner in corners}
    codes = conversion_codes(run, corners)
    figure, axis = pyplot.subplots(figsize=(7, 4.5))
    for corner in corners:
        line, = axis.step(models[corner]["vin_v"], models[corner]["code"], where="post", lw=0.8,
                          label=f"model, {corner}")
        axis.plot(agreements[corner]["vin_v"], agreements[corner]["transistor_code"], "o", ms=5, mfc="none",
                  color=line.get_color(), label=f"transistors, conversion bench, {corner}")
        axis.plot(agreements[corner]["vin_v"], agreements[corner]["model_code"], "+", ms=7,
                  color=line.get_color(), label=f"model, conversion bench, {corner}")
        axis.plot([CONVERSION_VIN], [codes[corner]], "x", ms=7, color=line.get_color(),
                  label=f"transistors, conversion_corners row, {corner}")
    vin = np.linspace(0, 1, 2001)
    axis.plot(vin, np.ceil(63 * vin), color="0.6", lw=0.6, ls="--", label="ceil((N - 1) vin / Vr)")

    # a one-count difference does not show at full scale
    zoom = axis.inset_axes([0.08, 0.55, 0.3, 0.4])
    for artist in axis.get_lines():
        zoom.plot(*artist.get_data(), ls=artist.get_linestyle(), marker=artist.get_marker(),
                  color=artist.get_color(), lw=artist.get_linewidth(), ms=artist.get_markersize(),
                  mfc=artist.get_markerfacecolor(), drawstyle=artist.get_drawstyle())
    zoom.set_xlim(CONVERSION_VIN - 0.05, CONVERSION_VIN + 0.05)
    zoom.set_ylim(15.5, 22.5)
    zoom.tick_params(labelsize=6)
    zoom.grid(True, lw=0.3)
    axis.set_xlabel("vin (V), Vr = 1.0 V")
    axis.set_ylabel("code, N = 64")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=6, ncol=2, loc="lower right")
    axis.set_title("64-cycle transfer")
    footer(figure, label, "model and transistors")
    return figure


def phase_ends(table, lead=5e-9):
    """Instants just before every rising (end of P2) and falling (end of P1) clock edge."""
    time = table["time"]
    clock = table["clock"]
    high = clock > LOGIC_THRESHOLD * clock.max()
    step = np.diff(high.astype(int))
    ends = {}
    for name, direction in (("P2", 1), ("P1", -1)):
        instants = time[np.nonzero(step == direction)[0] + 1] - lead
        ends[name] = instants[instants > time[0]]
    if len(ends["P1"]) < 2 or len(ends["P2"]) < 2:
        raise DatasheetError("fewer than two clock edges in the conversion table")
    return ends


def plot_conversion(run, corners, label, pyplot):
    folder = Path(run) / "spec" / "conversion" / "tt"
    table = read_wrdata(folder / "conversion.txt", CONVERSION_COLUMNS)
    source = netlist_source(folder)
    code, done = conversion_code(table)
    released = np.nonzero(np.diff((table["reset_v"] > LOGIC_THRESHOLD).astype(int)) == -1)[0]
    if len(released) == 0:
        raise DatasheetError("reset never fell in the conversion table")
    start = table["time"][released[0] + 1]
    ends = phase_ends(table)
    time = table["time"] * 1e6

    figure, (out_axis, zoom_axis, logic_axis) = pyplot.subplots(
        3, 1, figsize=(7, 6.5), gridspec_kw={"height_ratios": [3, 2, 1]})
    out_axis.plot(time, table["out"], lw=0.4, color="0.75", label="out")
    for name, marker in (("P1", "v"), ("P2", "^")):
        out_axis.plot(ends[name] * 1e6, np.interp(ends[name], table["time"], table["out"]), marker, ms=2.5,
                      label=f"out at the end of {name}")
    out_axis.set_ylabel("out (V)")
    out_axis.set_title(f"64-cycle conversion at vin = 0.3 Vr, tt, code {code}")
    out_axis.legend(fontsize=7, loc="lower right")

    window = (table["time"] >= start - 1e-6) & (table["time"] <= start + 6e-6)
    zoom_axis.plot(time[window], table["out"][window], lw=0.8, label="out")
    zoom_axis.plot(time[window], 0.5 + 0.25 * table["clock"][window] / table["clock"].max(), lw=0.6,
                   color="0.4", label="clk (scaled)")
    zoom_axis.set_ylabel("out (V)")
    zoom_axis.legend(fontsize=7, loc="lower right")
    zoom_axis.set_title("first cycles after reset", fontsize=9)

    logic_axis.plot(time, table["reset_v"], lw=0.8, label="reset")
    logic_axis.plot(time, table["valid_v"], lw=0.8, label="valid")
    logic_axis.set_ylabel("logic")
    logic_axis.set_xlabel("time (us)")
    logic_axis.legend(fontsize=7, loc="upper left")
    for axis in (out_axis, zoom_axis, logic_axis):
        axis.grid(True, lw=0.3)
    footer(figure, label, source)
    return figure


def plot_phase_output(run, corners, label, pyplot):
    tables = {}
    for corner in corners:
        path = Path(run) / "spec" / "model" / corner / "charge_table.csv"
        tables[corner] = read_csv(path, CHARGE_COLUMNS)
        output_columns(tables[corner], path)
    figure, (out_axis, error_axis) = pyplot.subplots(2, 1, figsize=(7, 6), sharex=True,
                                                     gridspec_kw={"height_ratios": [3, 2]})
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, (corner, table) in enumerate(tables.items()):
        colour = colours[index % len(colours)]
        # points only, since each row's output depends on the rows run before it
        for decision, fill in ((0, colour), (1, "none")):
            chosen = table["decision"] == decision
            if not np.any(chosen):
                continue
            vin = table["vin_v"][chosen]
            for name, marker in zip(output_columns(table, corner), ("v", "^", "o", "s")):
                out_axis.plot(vin, table[name][chosen], ls="none", marker=marker, ms=5, mfc=fill, color=colour,
                              label=f"{corner}, {name}, D = {decision}")
            error_axis.plot(vin, table["error_ppm"][chosen], ls="none", marker="o", ms=5, mfc=fill,
                            color=colour, label=f"{corner}, D = {decision}")
    out_axis.set_ylabel("output at the phase end (V)")
    out_axis.set_title("Output at the phase ends and charge error against vin")
    error_axis.set_ylabel("charge error (ppm of C1 Vr)")
    error_axis.set_xlabel("vin (V)")
    for axis in (out_axis, error_axis):
        axis.grid(True, lw=0.3)
        axis.legend(fontsize=6, ncol=2)
    footer(figure, label, "model charge table")
    return figure


DRAW = {
    "inl": plot_inl,
    "transfer": plot_transfer,
    "conversion": plot_conversion,
    "phase_output": plot_phase_output,
}


def main(argv):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py")
    parser.add_argument("run", help="folder of a sign-off run, such as build/signoff/adc")
    parser.add_argument("--out", default=str(Path(__file__).parent), help="folder for the PNGs")
    parser.add_argument("--only", nargs="+", choices=PLOTS, default=list(PLOTS))
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold", "ff_hot"])
    parser.add_argument("--label", help="name of the run printed on every figure (default: the folder)")
    parser.add_argument("--table", metavar="CONFIG", help="print the characteristics table of CONFIG and draw nothing")
    arguments = parser.parse_args(argv[1:])

    run = Path(arguments.run)
    if not run.is_dir():
        sys.exit(f"datasheet_plots: {run}: no such run folder")
    if arguments.table:
        try:
            print(characteristics(arguments.table, run))
        except DatasheetError as error:
            sys.exit(f"datasheet_plots: {error}")
        return

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    label = arguments.label or str(run)
    failed = []
    for name in arguments.only:
        try:
            figure = DRAW[name](run, arguments.corners, label, pyplot)
        except DatasheetError as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed.append(name)
            continue
        path = Path(arguments.out) / f"datasheet_{name}.png"
        figure.savefig(path, dpi=110)
        pyplot.close(figure)
        print(f"wrote {path}")
    if failed:
        sys.exit(f"datasheet_plots: not drawn: {', '.join(failed)}")


if __name__ == "__main__":
    main(sys.argv)

#!/usr/bin/env python3
"""Draws the datasheet's plots from the runs that `make plots` leaves in build/."""
import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import soa  # noqa: E402

TRIP = re.compile(r"^trip_mv_(\d+)\s*=\s*([-+0-9.eE]+)\s*$")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")
SIZE = (5.0, 3.2)


class PlotError(RuntimeError):
    pass


def pyplot():
    # imported here, so that the layout can be drawn by the EDA Python, which has KLayout but no matplotlib
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def save(figure, path):
    plt = pyplot()
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    print(f"plots: wrote {path}")


# flip waveform

def first_flip(vectors):
    """Start and end of the window around the first DONE pulse of a whole-circuit run."""
    times, done = vectors["time"], vectors.get("xdut.done")
    if done is None:
        raise PlotError("the run saved no DONE")
    for index in range(1, len(times)):
        if done[index - 1] < 0.6 <= done[index]:
            return times[index] - 1.4e-6, times[index] + 0.4e-6
    raise PlotError("the run holds no flip")


def plot_flip(raw, path):
    vectors = soa.read_raw(raw)
    for name in ("va", "vb", "vrect"):
        if name not in vectors:
            raise PlotError(f"{raw}: no {name}")
    start, stop = first_flip(vectors)
    picked = [k for k, moment in enumerate(vectors["time"]) if start <= moment <= stop]
    times = [(vectors["time"][k] - start) * 1e6 for k in picked]
    figure, axes = pyplot().subplots(figsize=SIZE)
    for name, label in (("va", "VA"), ("vb", "VB"), ("vrect", "VRECT")):
        axes.plot(times, [vectors[name][k] for k in picked], label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("One A flip at 110 kHz, typical corner")
    axes.grid(alpha=0.3)
    axes.legend(loc="best")
    save(figure, path)


# trim transfer

def read_trips(log):
    trips = {}
    for line in Path(log).read_text().splitlines():
        match = TRIP.match(line.strip())
        if match:
            trips[int(match.group(1))] = float(match.group(2))
    missing = [code for code in range(16) if code not in trips]
    if missing:
        raise PlotError(f"{log}: no trip at codes {missing}")
    return trips


def plot_trim(log, path):
    trips = read_trips(log)
    codes = sorted(trips)
    figure, axes = pyplot().subplots(figsize=SIZE)
    axes.plot(codes, [trips[code] - trips[8] for code in codes], "o-")
    axes.axhline(0, color="grey", lw=0.8)
    axes.set_xlabel("trim code")
    axes.set_ylabel("trip shift from code 8 (mV)")
    axes.set_title("Trim transfer of comparator A, typical corner")
    axes.grid(alpha=0.3)
    save(figure, path)


# transistor points from a record table

def record_rows(path):
    """The rows of a list-table in a record page, as {job: {column: text}}."""
    header, rows, current = [], {}, None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\*)?\s+- (.*)$", line)
        if not match:
            continue
        text = match.group(2).strip().strip("`")
        if match.group(1):
            current = [text]
            if header:
                rows[text] = current
            else:
                header = current
        elif current is not None:
            current.append(text)
    if not header or not rows:
        raise PlotError(f"{path}: no table")
    return {job: dict(zip(header, values)) for job, values in rows.items()}


def power_points(path):
    """(frequency in kHz, speed, output power in uW, job) of each fcr_110k and fcr_80k run of a record."""
    points = []
    for job, columns in record_rows(path).items():
        bench, corner, *settings = job.split(":")
        if bench not in ("fcr_110k", "fcr_80k") or corner != "typ":
            continue
        given = dict(item.split("=") for item in settings[0].split(",")) if settings else {}
        freq = given.get("freq", "110k" if bench == "fcr_110k" else "80k")
        points.append((float(freq.rstrip("k")), 1 if bench == "fcr_110k" else 0, float(columns["pout_uw"]), job))
    if not points:
        raise PlotError(f"{path}: no whole-circuit run at typ")
    return points


# model curves

def model_curves(blocks_file):
    """Output power and MOPIR of the model against frequency, over each speed's range, at nominal offset."""
    from model.netlist import nominal_mim, read_array_file
    from model.phases import read_phase_table
    from model.power import Model, load_blocks

    array = read_array_file(ROOT / "ip/mf_array.spice").sized(nominal_mim)
    model = Model(array, read_phase_table(ROOT / "rtl/mf_seq.sv"), load_blocks(blocks_file))
    curves = {}
    for speed, first, last in (("fast", 110, 130), ("slow", 80, 110)):
        rows = []
        for freq_khz in range(first, last + 1, 5):
            point = model.with_noise(freq_khz * 1e3, speed)
            rows.append((freq_khz, point["pout"] * 1e6, point["mopir"]))
        curves[speed] = rows
    return curves


def plot_model(blocks_file, points, out):
    curves = model_curves(blocks_file)
    figure, axes = pyplot().subplots(figsize=SIZE)
    for speed, code in (("fast", 1), ("slow", 0)):
        rows = curves[speed]
        axes.plot([row[0] for row in rows], [row[1] for row in rows], label=f"model, {speed} speed")
        chosen = [(freq, pout) for freq, given, pout, _ in points if given == code]
        axes.plot([freq for freq, _ in chosen], [pout for _, pout in chosen], "ko" if code else "ks",
                  mfc="none", ls="none", label=f"transistors, {speed} speed")
    finish_frequency(axes, "output power (uW)", "Output power into 680 pF // 125 kOhm, typical corner")
    save(figure, out / "pout_frequency.png")

    figure, axes = pyplot().subplots(figsize=SIZE)
    for speed in ("fast", "slow"):
        rows = curves[speed]
        axes.plot([row[0] for row in rows], [row[2] for row in rows], label=f"{speed} speed")
    axes.axhline(4, color="grey", lw=0.8, ls="--")
    finish_frequency(axes, "MOPIR", "MOPIR of the model, typical corner")
    save(figure, out / "mopir_frequency.png")


def finish_frequency(axes, ylabel, title):
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    axes.legend(loc="best", fontsize=8)


# layout

def plot_layout(gds, path):
    import klayout.lay as lay

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(path), 1100, 420)
    print(f"plots: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flip-raw", help="raw file of a whole-circuit run at 110 kHz")
    parser.add_argument("--trim-log", help="log of the trim_transfer bench")
    parser.add_argument("--model", help="block figures that the model bench wrote (model_blocks.json)")
    parser.add_argument("--record", default=str(ROOT / "doc/records/speed_ends.rst"),
                        help="record page whose whole-circuit runs at typ are drawn on the model's curve")
    parser.add_argument("--gds", help="layout to draw")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        if args.flip_raw:
            plot_flip(args.flip_raw, out / "flip.png")
        if args.trim_log:
            plot_trim(args.trim_log, out / "trim_transfer.png")
        if args.model:
            plot_model(args.model, power_points(args.record), out)
        if args.gds:
            plot_layout(args.gds, out / "mf_cmp_layout.png")
    except (PlotError, soa.SoaError, OSError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

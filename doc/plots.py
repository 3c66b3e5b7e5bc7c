#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py  Datasheet figures from signoff's run folders
# ----------------------------------------------------------------------
import argparse
import pathlib
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from guessrace import runs  # noqa: E402

DEFAULT_RUN = ROOT / "build" / "signoff" / "guess-race"
LIMITS      = ROOT / "signoff" / "guess-race.limits.toml"
CORNERS     = ("tt", "ss_cold", "ff_hot")
LOADS       = ("0", "10u", "25u", "50u")
VREG_BAND   = (1.372, 1.428)
SIZE        = (6.4, 3.8)
DPI         = 100
COLOURS     = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def shown(path):
    path = pathlib.Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def find(sources, bench):
    """The first run folder that holds runs of the bench."""
    for source in sources:
        if (pathlib.Path(source) / "spec" / bench).is_dir():
            return pathlib.Path(source)
    searched = ", ".join(shown(source) for source in sources)
    raise runs.RunError(f"no run of bench {bench} in {searched}, so signoff has not run it there")


def limit(row, bound="max"):
    for spec in tomllib.loads(LIMITS.read_text()).get("spec", []):
        if spec.get("name") == row and bound in spec:
            return float(spec[bound])
    raise runs.RunError(f"{shown(LIMITS)}: no {bound} for row {row}")


def one_netlist(folders):
    kinds = {runs.netlist(folder) for folder in folders}
    if len(kinds) != 1:
        raise runs.RunError(f"the runs simulated different netlists: {'; '.join(sorted(kinds))}")
    return kinds.pop()


def corner_runs(spec, bench, corners=CORNERS):
    found = runs.bench_runs(spec, bench)
    missing = [corner for corner in corners if not any(key[0] == corner for key in found)]
    if missing:
        raise runs.RunError(f"{shown(spec)}: bench {bench} has no run at {', '.join(missing)}")
    return {corner: [found[key] for key in sorted(found) if key[0] == corner] for corner in corners}


def caption(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.3", ha="left", va="bottom", wrap=True)


def save(figure, out, name):
    path = pathlib.Path(out) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# ----------------------------------------------------------------------
# Regulator
# ----------------------------------------------------------------------

def vreg_startup(sources, out, model=None):
    source = find(sources, "ldo_startup")
    spec = source / "spec"
    values = runs.read_values(spec / "values.csv")
    found = corner_runs(spec, "ldo_startup")
    folders = [corner_folders[0] for corner_folders in found.values()]

    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(*VREG_BAND, color="0.9", label="1.4 V within 2%")
    for corner, folder in zip(CORNERS, folders):
        curve = runs.read_table(folder / "ldo_startup.txt", ["time", "v(vdda)", "v(vreg)"])
        settle = runs.row_value(values, "ldo_startup", corner).value
        time = curve["time"] * 1e6
        axes.plot(time, curve["v(vdda)"], color=COLOURS[corner], linewidth=0.8, linestyle="--")
        axes.plot(time, curve["v(vreg)"], color=COLOURS[corner],
                  label=f"VREG {corner}, in band after {settle:.2f} us")
    axes.set_xlim(0, 4)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("VREG start-up on a 1 us VDDA ramp (dashed)", fontsize=10)
    axes.legend(fontsize=7, loc="lower right")
    figure.subplots_adjust(bottom=0.2)
    caption(figure, f"Source: {one_netlist(folders)}. Run folder {shown(source)}.")
    return save(figure, out, "vreg_startup.png")


def ldo_loop(sources, out, model=None, corner="tt"):
    source = find(sources, "ldo_loop")
    spec = source / "spec"
    values = runs.read_values(spec / "values.csv")
    folder = corner_runs(spec, "ldo_loop", (corner,))[corner][0]
    margin = runs.row_value(values, "ldo_stability", corner).value

    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], SIZE[1] + 0.8))
    for load in LOADS:
        curve = runs.read_table(folder / f"ldo_loop_{load}.txt", ["frequency", "gain", "phase"])
        label = "idle" if load == "0" else f"{load.replace('u', ' uA')} load"
        gain_axes.semilogx(curve["frequency"], curve["gain"], label=label)
        phase_axes.semilogx(curve["frequency"], curve["phase"])
    gain_axes.axhline(0, color="0.5", linewidth=0.6)
    phase_axes.axhline(-180, color="0.5", linewidth=0.6)
    gain_axes.set_ylim(-60, 50)
    gain_axes.set_ylabel("loop gain (dB)")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    gain_axes.set_title(f"Regulator loop gain at {corner}, least phase margin {margin:.1f} deg", fontsize=10)
    gain_axes.legend(fontsize=7, loc="lower left")
    figure.subplots_adjust(bottom=0.16, hspace=0.1)
    caption(figure, f"Source: {runs.netlist(folder)}. Run folder {shown(source)}.")
    return save(figure, out, "ldo_loop.png")


# ----------------------------------------------------------------------
# Reliability
# ----------------------------------------------------------------------

def flip_rates(sources, out, model=None):
    source = find(sources, "reliability")
    spec = source / "spec"
    values = runs.read_values(spec / "values.csv")
    found = corner_runs(spec, "reliability")
    rows = (("flip_percent", "flip_rate", "flips against 1.8 V, 27 C"),
            ("added_flip_percent", "added_flip", "flips added by the aggressor"))

    figure, axes = plt.subplots(figsize=SIZE)
    for offset, (name, row, words) in zip((-0.15, 0.15), rows):
        for position, corner in enumerate(CORNERS):
            samples = np.array([runs.figure(folder, name) for folder in found[corner]])
            mean = runs.row_value(values, row, corner).value
            if abs(samples.mean() - mean) > 1e-6 * max(1.0, abs(mean)):
                raise runs.RunError(f"{shown(spec)}: the {corner} runs' {name} average "
                                    f"{samples.mean():g}, values.csv holds {mean:g}")
            x = position + offset
            marker = "o" if offset < 0 else "s"
            axes.scatter(np.full(len(samples), x), samples, marker=marker, s=14,
                         color=COLOURS[corner], alpha=0.6,
                         label=f"{words}, per sample" if position == 0 else None)
            axes.hlines(mean, x - 0.1, x + 0.1, color="black", linewidth=1.5)
        axes.axhline(limit(row), color="0.4", linewidth=0.8, linestyle="--" if offset < 0 else ":",
                     label=f"{row} limit, {limit(row):g}% mean")
    samples = len(found["tt"])
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.6, len(CORNERS) - 0.4)
    axes.set_ylabel("flipped responses (%)")
    axes.set_title(f"Bit-flip rates, {samples} instances a corner (bars are means)", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    figure.subplots_adjust(bottom=0.2)
    folders = [folder for corner in CORNERS for folder in found[corner]]
    caption(figure, f"Source: {one_netlist(folders)}. Run folder {shown(source)}.")
    return save(figure, out, "flip_rates.png")


# ----------------------------------------------------------------------
# Path difference
# ----------------------------------------------------------------------

def model_files(sources, model):
    if model is not None:
        model = pathlib.Path(model)
        if model.is_file():
            return [model]
        sources = [model]
    files = [path for source in sources
             for path in sorted((pathlib.Path(source) / "spec" / "model").glob("tt_sample_*/model_deltas.txt"))]
    if not files:
        raise runs.RunError("no model_deltas.txt under spec/model/tt_sample_* of "
                            f"{', '.join(shown(source) for source in sources)}, "
                            "so the model bench has not written its path differences")
    return files


def path_delta(sources, out, model=None):
    source = find(sources, "path_mismatch")
    spec = source / "spec"
    values = runs.read_values(spec / "values.csv")
    folders = corner_runs(spec, "path_mismatch", ("tt",))["tt"]
    schematic = np.array([runs.figure(folder, "delta_ps") for folder in folders])
    sigma = runs.row_value(values, "sigma_tt", "tt").value
    if len(schematic) < 2 or abs(np.std(schematic, ddof=1) - sigma) > 1e-6 * sigma:
        raise runs.RunError(f"{shown(spec)}: the tt runs' delta_ps spread is not values.csv's sigma_tt {sigma:g}")
    files = model_files(sources, model)
    modelled = np.concatenate([runs.read_deltas(path) for path in files])

    figure, axes = plt.subplots(figsize=SIZE)
    edges = np.histogram_bin_edges(np.concatenate([schematic, modelled]), bins=24)
    axes.hist(modelled, bins=edges, density=True, color="tab:orange", alpha=0.5,
              label=f"model, {len(modelled)} instances, sigma {np.std(modelled, ddof=1):.1f} ps")
    axes.hist(schematic, bins=edges, density=True, histtype="step", color="tab:blue", linewidth=1.5,
              label=f"schematic, {len(schematic)} samples, sigma {sigma:.1f} ps")
    axes.set_xlabel("path difference at the arbiter inputs, all-zero challenge (ps)")
    axes.set_ylabel("density (1/ps)")
    axes.set_title("Path difference at tt, transistors against the model", fontsize=10)
    axes.legend(fontsize=7, loc="upper left")
    figure.subplots_adjust(bottom=0.22)
    origin = shown(files[0].parent.parent) if model is None or pathlib.Path(model).is_dir() else shown(files[0])
    caption(figure, f"Source: {one_netlist(folders)} (path_mismatch), run folder {shown(source)}; "
                    f"model, {len(files)} file(s) from {origin}.")
    return save(figure, out, "path_delta.png")


FIGURES = {
    "vreg_startup": vreg_startup,
    "ldo_loop": ldo_loop,
    "flip_rates": flip_rates,
    "path_delta": path_delta,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet figures from signoff's run folders")
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"some of {', '.join(FIGURES)} (default all)")
    parser.add_argument("--run", action="append", type=pathlib.Path,
                        help=f"run folder to read, searched in order (default {shown(DEFAULT_RUN)})")
    parser.add_argument("--model", type=pathlib.Path,
                        help="model run folder or model_deltas.txt (default the model runs of --run)")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    unknown = [name for name in args.figures if name not in FIGURES]
    if unknown:
        parser.error(f"no figure {', '.join(unknown)}")

    failed = 0
    for name in args.figures or FIGURES:
        try:
            path = FIGURES[name](args.run or [DEFAULT_RUN], args.out, args.model)
        except (runs.RunError, OSError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"wrote {shown(path)} ({path.stat().st_size // 1024} kB)")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

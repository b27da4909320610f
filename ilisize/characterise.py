import concurrent.futures
import csv
import dataclasses
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import kit, rf, runner
from .errors import IlisizeError

SIZES = (1, 2, 4)
COLLECTOR_EMITTER_V = (0.8, 1.2)
# Each of the Nx emitters of npn13G2 is 0.07 um by 0.9 um (SG13G2 Process Specification, section 3.1 npn13g2).
EMITTER_UM2 = 0.07 * 0.9
# The kit's npn13G2 model card states a valid range of collector current below 3 mA an emitter.
VALID_MA_PER_EMITTER = 3.0
# current density from 1 mA/um2, 24 points a decade, to 62 mA/um2, just past the peak of fT at every corner
FIRST_DENSITY = 1.0
POINTS = 44
PER_DECADE = 24

DECK = Path("benches/npn_ac.sp")
RUNS = runner.RUNS / "characterise"
POINT_FILES = Path("build/characterise")
TABLE = Path("characterisation/npn13g2.csv")
PLOT = Path("characterisation/npn13g2.png")
GENERATOR = "ilisize/characterise.py with benches/npn_ac.sp"

FIGURES = ("points", "frequencies", "cbeo", "cbco", "rbx")
OPERATING_POINT = ("row", "ic", "vce", "vbe", "gm", "cbe", "cbex", "cbc", "cbcx", "cbep", "gx")
COLUMNS = ("corner", "nx", "vce_v", "ic_ma", "j_ma_um2", "vbe_v", "ft_ghz", "ft_read_ghz", "fmax_ghz", "fmax_read_ghz",
           "gm_ms", "cbe_ff", "cbc_ff")
TEXT_COLUMNS = ("corner",)


@dataclasses.dataclass
class Sweep(runner.Job):
    """A runner job that sweeps the collector current of one size at one voltage and corner."""
    corner_name: str = ""
    nx: int = 1
    vce: float = 1.2
    points: int = POINTS
    first: float = 0.0


def density(current_a, nx):
    return current_a * 1e3 / (nx * EMITTER_UM2)


def job_name(corner, nx, vce):
    return f"npn13g2_nx{nx}_vce{vce:g}_{corner}"


def jobs(corners=None, sizes=SIZES, voltages=COLLECTOR_EMITTER_V, deck=DECK, points=POINTS):
    """One job for each corner, size and collector-emitter voltage, sweeping the collector current in that job."""
    known = kit.corners()
    corners = list(known) if corners is None else list(corners)
    unknown = [name for name in corners if name not in known]
    if unknown:
        raise IlisizeError(f"corner {', '.join(unknown)} is not in {kit.LIMITS}; its corners are {', '.join(known)}")
    POINT_FILES.mkdir(parents=True, exist_ok=True)
    found = []
    for corner in corners:
        for nx in sizes:
            for vce in voltages:
                name = job_name(corner, nx, vce)
                first = FIRST_DENSITY * nx * EMITTER_UM2 * 1e-3
                path = POINT_FILES / f"{name}.cir"
                path.write_text(f"* npn13G2 at Nx = {nx} and VCE = {vce:g} V, {points} collector currents from {first:.6g} A, "
                                f"{PER_DECADE} a decade\n.param nx={nx} vce={vce:g}\n.csparam sweep_first={first:.9g}\n"
                                f".csparam sweep_points={points}\n.csparam sweep_per_decade={PER_DECADE}\n")
                found.append(Sweep(name, deck, path, known[corner], figures=FIGURES, corner_name=corner, nx=nx, vce=vce,
                                   points=points, first=first))
    return found


def _data(path, columns, rows):
    if not path.is_file():
        raise IlisizeError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != list(columns):
        raise IlisizeError(f"{path} does not begin with the columns {' '.join(columns)}")
    if len(lines) - 1 != rows:
        raise IlisizeError(f"{path} holds {len(lines) - 1} rows, not {rows}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise IlisizeError(f"{path} line {number} is not a row of numbers: {line.strip()!r}") from None
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise IlisizeError(f"{path} line {number} does not hold {len(columns)} finite numbers: {line.strip()!r}")
        values.append(row)
    return np.array(values)


def _complex(table, first):
    return table[:, first] + 1j * table[:, first + 1]


def read(result):
    """The rows of one finished job, each point checked whole before any row is made."""
    job, folder, figures = result.job, Path(result.folder), result.figures
    points = job.points
    if figures["points"] != points:
        raise IlisizeError(f"job {job.name} ran {figures['points']:g} of its {points} points; see {folder}")
    frequencies = int(figures["frequencies"])
    operating = _data(folder / "operating_points.data", OPERATING_POINT, points)
    if not np.array_equal(operating[:, 0], np.arange(points)):
        raise IlisizeError(f"{folder / 'operating_points.data'} does not number its points 0 to {points - 1}")
    rows = []
    for index, (_, ic, vce, vbe, gm, cbe, cbex, cbc, cbcx, cbep, gx) in enumerate(operating):
        target = job.first * 10 ** (index / PER_DECADE)
        if abs(ic / target - 1) > 1e-3 or abs(vce - job.vce) > 1e-3:
            raise IlisizeError(f"job {job.name} point {index} is biased at {ic:.4g} A and {vce:.4g} V, not {target:.4g} A "
                               f"and {job.vce:g} V; see {folder}")
        base = _data(folder / f"base_{index}.data", ("frequency", "y11", "y11", "y21", "y21"), frequencies)
        collector = _data(folder / f"collector_{index}.data", ("frequency", "y12", "y12", "y22", "y22"), frequencies)
        if not np.array_equal(base[:, 0], collector[:, 0]):
            raise IlisizeError(f"job {job.name} point {index}: the two AC runs are at different frequencies; see {folder}")
        y11, y21, y12, y22 = _complex(base, 1), _complex(base, 3), _complex(collector, 1), _complex(collector, 3)
        try:
            ft, ft_read = rf.transit_frequency(base[:, 0], y11, y21)
            fmax, fmax_read = rf.maximum_oscillation_frequency(base[:, 0], y11, y12, y21, y22)
        except IlisizeError as error:
            raise IlisizeError(f"job {job.name} point {index}: {error}; see {folder}") from None
        rows.append({"corner": job.corner_name, "nx": job.nx, "vce_v": job.vce, "ic_ma": ic * 1e3,
                     "j_ma_um2": density(ic, job.nx), "vbe_v": vbe, "ft_ghz": ft / 1e9,
                     "ft_read_ghz": ft_read / 1e9, "fmax_ghz": fmax / 1e9, "fmax_read_ghz": fmax_read / 1e9,
                     "gm_ms": gm * 1e3, "cbe_ff": (cbe + cbex + figures["cbeo"]) * 1e15,
                     "cbc_ff": (cbc + cbcx + cbep + figures["cbco"]) * 1e15})
    return rows


def _bar(done, total, started, stream):
    width = 40
    filled = width * done // total
    stream.write(f"\r[{'#' * filled}{'.' * (width - filled)}] {done}/{total} jobs, {time.monotonic() - started:.1f} s")
    if done == total:
        stream.write("\n")
    stream.flush()


def run(jobs, workers=None, root=RUNS, progress=sys.stderr):
    """Runs the jobs side by side, one single-threaded ngspice each, and reads their rows. Every failure, of a run or
    of its output, is reported together, and then no row of any job is returned."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise IlisizeError("two jobs share a name and would share a folder; none was run")
    workers = workers or len(os.sched_getaffinity(0))
    found, failures, started = {}, [], time.monotonic()
    # runner.run_all reports only at its end, so the pool is kept here to move the progress bar job by job
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(runner.run, job, root): job for job in jobs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            job = futures[future]
            try:
                found[job.name] = read(future.result())
            except IlisizeError as error:
                failures.append(str(error))
            except Exception as error:
                failures.append(f"job {job.name}: {type(error).__name__}: {error}")
            if progress:
                _bar(done, len(jobs), started, progress)
    if failures:
        raise IlisizeError(f"{len(failures)} of {len(jobs)} jobs failed, so no table was written: " + "; ".join(sorted(failures)))
    return [row for job in jobs for row in found[job.name]]


def peak(rows, key):
    """The row with the greatest value of key."""
    if not rows:
        raise IlisizeError(f"no rows to find the peak of {key} in")
    for row in rows:
        if not math.isfinite(row[key]):
            raise IlisizeError(f"{key} is not a number at {row['j_ma_um2']:.3g} mA/um2")
    return max(rows, key=lambda row: row[key])


def groups(rows):
    found = {}
    for row in rows:
        found.setdefault((row["corner"], row["nx"], row["vce_v"]), []).append(row)
    return found


def peaks(rows):
    """The current density of peak fT and of peak fmax of each corner, size and voltage. A peak at either end of its
    sweep is not a peak, and fails."""
    found = []
    for (corner, nx, vce), group in groups(rows).items():
        group = sorted(group, key=lambda row: row["j_ma_um2"])
        entry = {"corner": corner, "nx": nx, "vce_v": vce}
        for key in ("ft_ghz", "fmax_ghz"):
            best = peak(group, key)
            if best is group[0] or best is group[-1]:
                raise IlisizeError(f"{key[:-4]} of {corner}, Nx = {nx}, VCE = {vce:g} V is greatest at the end of the sweep, "
                                   f"{best['j_ma_um2']:.3g} mA/um2, so its peak was not found")
            entry[f"{key[:-4]}_j_ma_um2"] = best["j_ma_um2"]
            entry[key] = best[key]
        found.append(entry)
    return found


def write_table(rows, path, command):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# generated by {GENERATOR}; command: {command}\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] if name in TEXT_COLUMNS else f"{row[name]:.6g}" for name in COLUMNS])


def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise IlisizeError(f"table {path} can't be read: {error.strerror}") from None
    if not lines or not lines[0].startswith("# generated by"):
        raise IlisizeError(f"table {path} does not begin with the comment naming its generator")
    reader = csv.reader(lines[1:])
    if next(reader, None) != list(COLUMNS):
        raise IlisizeError(f"table {path} does not have the columns {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(reader, start=3):
        if len(fields) != len(COLUMNS):
            raise IlisizeError(f"table {path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            for name in COLUMNS:
                if name not in TEXT_COLUMNS:
                    row[name] = float(row[name])
        except ValueError:
            raise IlisizeError(f"table {path} line {number} holds a field that is not a number") from None
        row["nx"] = int(row["nx"])
        rows.append(row)
    return rows


def plot(rows, path, command):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    corners = list(dict.fromkeys(row["corner"] for row in rows))
    figure, axes = pyplot.subplots(2, len(corners), figsize=(4 * len(corners), 7.5), sharex=True, sharey="row", squeeze=False)
    colours = {1: "tab:blue", 2: "tab:orange", 4: "tab:green"}
    styles = {0.8: "--", 1.2: "-"}
    for column, corner in enumerate(corners):
        for (group_corner, nx, vce), group in groups(rows).items():
            if group_corner != corner:
                continue
            group = sorted(group, key=lambda row: row["j_ma_um2"])
            density_axis = [row["j_ma_um2"] for row in group]
            for line, key in enumerate(("ft_ghz", "fmax_ghz")):
                axes[line][column].plot(density_axis, [row[key] for row in group], styles.get(vce, ":"),
                                        color=colours.get(nx, "black"), label=f"Nx = {nx}, VCE = {vce:g} V")
        axes[0][column].set_title(corner, fontsize=10)
        for line, name in enumerate(("fT", "fmax")):
            axis = axes[line][column]
            axis.set_xscale("log")
            axis.axvline(VALID_MA_PER_EMITTER / EMITTER_UM2, color="grey", linestyle=":", linewidth=1)
            axis.grid(True, which="both", alpha=0.3)
            if column == 0:
                axis.set_ylabel(f"{name} (GHz)")
        axes[1][column].set_xlabel("collector current density (mA/um2)")
    axes[0][0].legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.005, f"npn13G2, generated by {GENERATOR}; command: {command}. Dotted line: 3 mA an emitter, "
                "the end of the model's valid range.", fontsize=7)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # no date or version in the file, so that the same rows give the same picture
    figure.savefig(path, dpi=100, metadata={"Software": None, "Description": f"generated by {GENERATOR}; command: {command}"})
    pyplot.close(figure)


def summary(entries):
    lines = [f"{'corner':<18}{'Nx':>3}{'VCE V':>7}{'J peak fT':>11}{'fT GHz':>8}{'J peak fmax':>13}{'fmax GHz':>10}"]
    for entry in entries:
        lines.append(f"{entry['corner']:<18}{entry['nx']:>3}{entry['vce_v']:>7.1f}{entry['ft_j_ma_um2']:>11.3g}"
                     f"{entry['ft_ghz']:>8.0f}{entry['fmax_j_ma_um2']:>13.3g}{entry['fmax_ghz']:>10.0f}")
    return "\n".join(lines)


def characterise(table=TABLE, picture=PLOT, corners=None, sizes=SIZES, voltages=COLLECTOR_EMITTER_V, workers=None,
                 timing=False, root=RUNS, command="ilisize characterise", progress=sys.stderr, deck=DECK):
    """Sweeps, reads every job and finds the peaks, and only then writes the table and the plot. With timing the same
    jobs run first on 1 worker, and both runs must give the same rows."""
    kit.models()
    sweeps = jobs(corners, sizes, voltages, deck)
    workers = workers or len(os.sched_getaffinity(0))
    timings = []
    if timing:
        started = time.monotonic()
        single = run(sweeps, 1, root, progress)
        timings.append((1, time.monotonic() - started))
    started = time.monotonic()
    rows = run(sweeps, workers, root, progress)
    timings.append((workers, time.monotonic() - started))
    if timing and single != rows:
        raise IlisizeError("the run on 1 worker and the run on all workers gave different rows, so no table was written")
    entries = peaks(rows)
    write_table(rows, table, command)
    if picture:
        plot(rows, picture, command)
    return rows, entries, timings

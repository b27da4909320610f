import argparse
import sys
from pathlib import Path

from . import CELL
from .errors import IlisizeError

SIZES = f"sizes/{CELL}.toml"


def netlist(arguments):
    from . import kit, netlist as netlist_module
    kit.root()
    print(netlist_module.write(arguments.sizes, arguments.out))


def table(arguments):
    from . import table as table_module
    table_module.write(arguments.sizes, arguments.out)
    print(f"{arguments.out}/{CELL}_states.csv")


def layout(arguments):
    from . import kit, layout as layout_module
    kit.root()
    outline = layout_module.write(arguments.sizes, arguments.out)
    print(f"{arguments.out}: {outline['width']:g} um by {outline['height']:g} um, {outline['area']:g} um2")


def rf(arguments):
    from . import kit, layout as layout_module, sizes as sizes_module
    kit.root()
    drawing = layout_module.build(sizes_module.load(arguments.sizes))[3]
    print(layout_module.rf.table_text(drawing))


def extract(arguments):
    from . import extract as extract_module, kit
    kit.root()
    magic = extract_module.magic() if arguments.magic is None else arguments.magic
    series = extract_module.write(arguments.sizes, magic, arguments.out, arguments.inductance)
    largest = max(series, key=lambda wire: wire.resistance)
    print(f"{arguments.out}, {arguments.inductance}: {len(series)} wires, the largest {largest.resistance:.2f} Ohm "
          f"to {largest.end}")


def check(arguments):
    if arguments.name == "symmetry":
        from . import symmetry
        found = symmetry.check(arguments.netlist or f"cells/{CELL}.spice", arguments.gds)
        if found:
            raise IlisizeError("the cell is not symmetric: " + "; ".join(found))
        print("symmetric: the I and Q VGAs and the P and N halves of each match in the netlist and in the drawn RF paths")
        return
    if arguments.name == "spacing":
        from . import spacing
        found = spacing.check(arguments.gds)
        print(spacing.table_text(found))
        missed = [rule for rule, count, _, _ in found if count]
        if missed:
            raise IlisizeError(f"the layout {arguments.gds} misses the wide-line spacing {', '.join(missed)}")
        return
    from . import extract as extract_module
    found = extract_module.check(arguments.netlist or f"build/extracted/{CELL}_rlc.spice")
    for corner, row, value, limit, met in found:
        print(f"{corner:16} {row:16} {value:10.4f}  {limit:14} {'met' if met else 'missed'}")
    missed = [f"{row} at {corner}" for corner, row, _, _, met in found if not met]
    if missed:
        raise IlisizeError(f"the netlist with wire inductance misses {', '.join(missed)}")


def characterise(arguments):
    from . import characterise as module
    command = "ilisize characterise"
    for name in ("corner", "nx", "vce"):
        command += "".join(f" --{name} {value}" for value in getattr(arguments, name) or ())
    if arguments.workers:
        command += f" --workers {arguments.workers}"
    if arguments.timing:
        command += " --timing"
    if arguments.table != module.TABLE.as_posix():
        command += f" --table {arguments.table}"
    if arguments.plot != module.PLOT.as_posix():
        command += f" --plot {arguments.plot}"
    rows, entries, timings = module.characterise(arguments.table, None if arguments.plot == "none" else arguments.plot,
                                                 arguments.corner, tuple(arguments.nx or module.SIZES),
                                                 tuple(arguments.vce or module.COLLECTOR_EMITTER_V), arguments.workers,
                                                 arguments.timing, command=command)
    print(module.summary(entries))
    for workers, seconds in timings:
        print(f"{len(entries)} jobs on {workers} worker{'s' if workers > 1 else ''}: {seconds:.1f} s")
    if len(timings) == 2:
        print(f"ratio of wall times, 1 worker to {timings[1][0]}: {timings[0][1] / timings[1][1]:.2f}")
    print(f"{arguments.table}: {len(rows)} rows")


def size(arguments):
    from . import size as module
    command = "ilisize size"
    for name, default in (("table", module.TABLE), ("limits", module.LIMITS), ("out", module.OUT)):
        if getattr(arguments, name) != default.as_posix():
            command += f" --{name} {getattr(arguments, name)}"
    found = module.write(arguments.table, arguments.limits, arguments.out, command)
    print(module.summary(found))
    print(arguments.out)


def optimise(arguments):
    from . import optimise as module
    plan = module.read_plan(arguments.bounds)
    folder = Path(arguments.folder)
    if arguments.action == "run":
        done = module.run_study(arguments.study, arguments.trials, plan, arguments.sampler, arguments.worker,
                                arguments.storage, folder, arguments.workers)
        print(f"{arguments.study}: {done} trials run by worker {arguments.worker}")
    elif arguments.action == "report":
        studies = {name: module.outcomes(name, arguments.storage, folder) for name in arguments.studies}
        print(module.report_text(studies))
        if arguments.plot != "none":
            module.plot(studies, arguments.plot, "ilisize optimise report " + " ".join(arguments.studies))
            print(arguments.plot)
    else:
        number, _ = module.write_best(arguments.study, plan, arguments.storage, folder)
        print(f"{SIZES}: trial {number} of study {arguments.study}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ilisize", description="Sizes, lays out and signs off the SG13G2 vector modulator.")
    steps = parser.add_subparsers(dest="step", required=True)
    step = steps.add_parser("netlist", help="write the schematic netlist from the sizes")
    step.add_argument("--sizes", default=SIZES)
    step.add_argument("--out", default=f"cells/{CELL}.spice")
    step.set_defaults(run=netlist)
    step = steps.add_parser("table", help="write the state table of the 256 control states")
    step.add_argument("--sizes", default=SIZES)
    step.add_argument("--out", default="cells", help="folder of the table and its ngspice form")
    step.set_defaults(run=table)
    step = steps.add_parser("layout", help="write the GDS from the sizes")
    step.add_argument("--sizes", default=SIZES)
    step.add_argument("--out", default=f"build/gds/{CELL}.gds")
    step.set_defaults(run=layout)
    step = steps.add_parser("rf", help="print every RF path of the drawn cell with its wires, cuts and resistance")
    step.add_argument("--sizes", default=SIZES)
    step.set_defaults(run=rf)
    step = steps.add_parser("extract", help="write the extracted netlist with the drawn wire resistance and inductance")
    step.add_argument("--sizes", default=SIZES)
    step.add_argument("--magic", help="Magic's netlist (default: run signoff extract)")
    step.add_argument("--out", default=f"build/extracted/{CELL}_rc.spice")
    step.add_argument("--inductance", default=f"build/extracted/{CELL}_rlc.spice")
    step.set_defaults(run=extract)
    step = steps.add_parser("check", help="run one of the project's own checks")
    step.add_argument("name", choices=("inductance", "symmetry", "spacing"))
    step.add_argument("--netlist", help=f"default build/extracted/{CELL}_rlc.spice for inductance, cells/{CELL}.spice "
                                        "for symmetry")
    step.add_argument("--gds", default=f"build/gds/{CELL}.gds")
    step.set_defaults(run=check)
    step = steps.add_parser("characterise", help="sweep npn13G2 collector current and write fT and fmax against current density")
    step.add_argument("--corner", action="append", help="a corner of the limits file, repeated for more (default all)")
    step.add_argument("--nx", type=int, action="append", help="emitter count, repeated for more (default 1, 2 and 4)")
    step.add_argument("--vce", type=float, action="append", help="collector-emitter voltage, repeated (default 0.8 and 1.2)")
    step.add_argument("--workers", type=int, help="jobs at once (default the cores this process may use)")
    step.add_argument("--timing", action="store_true", help="run the same jobs on 1 worker first and report both wall times")
    step.add_argument("--table", default="characterisation/npn13g2.csv")
    step.add_argument("--plot", default="characterisation/npn13g2.png", help="path of the PNG, or none")
    step.set_defaults(run=characterise)
    step = steps.add_parser("size", help="write the first sizes from the characterisation and the limits")
    step.add_argument("--table", default="characterisation/npn13g2.csv")
    step.add_argument("--limits", default="signoff/vector_modulator.limits.toml")
    step.add_argument("--out", default=SIZES)
    step.set_defaults(run=size)
    step = steps.add_parser("optimise", help="run, report or adopt a least-area study")
    step.add_argument("action", choices=("run", "report", "write"))
    step.add_argument("--study", default=f"{CELL}_tpe", help="name of the study")
    step.add_argument("--studies", nargs="+", default=[f"{CELL}_tpe", f"{CELL}_random"], help="studies to report")
    step.add_argument("--sampler", choices=("tpe", "random"), default="tpe")
    step.add_argument("--trials", type=int, default=200, help="trials of the study across all its workers")
    step.add_argument("--worker", type=int, default=0, help="index of this worker, which seeds its sampler")
    step.add_argument("--workers", type=int, help="trials at once (default the cores this process may use)")
    step.add_argument("--storage", help="an optuna storage URL (default a journal file in the folder)")
    step.add_argument("--folder", default="build/optimise")
    step.add_argument("--bounds", default=f"sizes/{CELL}_bounds.toml")
    step.add_argument("--plot", default="doc/optimise_convergence.png", help="path of the PNG, or none")
    step.set_defaults(run=optimise)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except IlisizeError as error:
        print(f"ilisize {arguments.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import sys
from pathlib import Path

from .circuitbench import ripple_figures, supply_figures, supply_sweep_figures
from .measure import MeasureError, check_conversion, read_pair
from .model import ModelError
from .modelbench import Setting, agreement_figures, model_figures
from .records import error_lines, mismatch_lines, read_model_sweep, sample_of, sweep_lines
from .crossing import crossing_pull, find_crossings, read_points, read_pull
from .crossing import table as crossing_table
from .flowreport import FlowReportError, route_violations, worst_slacks
from .logicbench import RECORDS, STEP_C, LogicBenchError, logic_figures
from .pull import check_pull
from .startup import CORES, check_startup
from .sweep import SweepError, read_point, sweep_by_supply, table
from .trim import TrimError, read_sweep_csv, shift_c, sweep_trim, two_point
from .waveform import WaveformError


class UsageError(Exception):
    pass


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(f"{self.prog}: error: {message}")


def figure(value):
    if isinstance(value, int):
        return str(value)
    return format(float(value), ".12g")


def run_ratio(args):
    pair = read_pair(args.file, args.ptat, args.ref, args.skip)
    return [("ratio", pair.ratio), ("f_ptat_hz", pair.f_ptat), ("f_ref_hz", pair.f_ref)]


def run_conversion(args):
    result = check_conversion(
        args.file, args.bits, args.ptat, args.ref, args.window, args.done, args.code_prefix, vdd=args.vdd
    )
    return [
        ("code", result.code),
        ("expected_code", result.expected),
        ("ratio", result.ratio),
        ("code_error_lsb", result.error_lsb),
    ]


def run_shift(args):
    ratios = [read_pair(path, args.ptat, args.ref, args.skip).ratio for path in (args.trim0, args.trim100, args.a, args.b)]
    try:
        trim = two_point(ratios[0], ratios[1])
    except TrimError as error:
        raise TrimError(f"trim pair {args.trim0} and {args.trim100}: {error}") from None
    return [
        ("shift_c", shift_c(trim, ratios[2], ratios[3])),
        ("slope_c_per_ratio", trim.slope),
        ("ratio_a", ratios[2]),
        ("ratio_b", ratios[3]),
    ]


def run_startup(args):
    results = check_startup(args.tran, args.replica, args.operating, args.temp, args.enable)
    figures = []
    for core in CORES:
        result = results[core]
        if result.failure:
            print(f"anotherm: {core} core: {result.failure}", file=sys.stderr)
        figures.append((f"{core}_us", result.settle * 1e6))
    figures.append(("both_us", max(results[core].settle for core in CORES) * 1e6))
    for core in CORES:
        result = results[core]
        figures += [
            (f"{core}_ua", result.final * 1e6),
            (f"{core}_op_ua", result.operating * 1e6),
            (f"{core}_op_error_pct", result.error * 100),
            (f"{core}_sense_v", result.sense),
        ]
    return figures


def run_pull(args):
    rings = {name: (rippled, quiet) for name, rippled, quiet in args.ring}
    if len(rings) != len(args.ring):
        raise UsageError("anotherm pull: error: a ring is named twice")
    figures = []
    for name, result in check_pull(args.file, rings, args.period, args.skip).items():
        if isinstance(result, Exception):
            print(f"anotherm: {name} ring: {result}", file=sys.stderr)
            continue
        figures += [
            (f"{name}_f_quiet_hz", result.f_quiet),
            (f"{name}_f_rippled_hz", result.f_rippled),
            (f"{name}_ripple_ratio", result.ratio),
            (f"{name}_phase_turns", result.turns),
            (f"{name}_mean_ppm", result.mean * 1e6),
            (f"{name}_lock_ppm", result.lock * 1e6),
        ]
    if not figures:
        raise MeasureError(f"{args.file}: no ring could be measured")
    return figures


def run_crossings(args):
    crossings = find_crossings(read_points(args.points))
    if args.temps:
        print(",".join(sorted({format(crossing.run_temp, "g") for crossing in crossings}, key=float)))
        return []
    pulls = [crossing_pull(crossing, [read_pull(path) for path in args.pulls]) for crossing in crossings]
    print(crossing_table(args.corner, pulls))
    return [("largest_lock_c", max((pull.lock_c for pull in pulls), default=0.0))]


def run_sweep(args):
    sweeps = sweep_by_supply([read_point(path) for path in args.points], args.bits)
    print(table(sweeps, args.bits))
    return [
        ("largest_residual_c", max(sweep.worst_residual for sweep in sweeps)),
        ("least_slope_lsb_per_c", min(sweep.least_slope_lsb for sweep in sweeps)),
    ]


def run_trim(args):
    temps, readings = read_sweep_csv(args.file)
    try:
        result = sweep_trim(temps, readings)
    except TrimError as error:
        raise TrimError(f"{args.file}: {error}") from None
    return [("trim_error_c", result.worst_error)]


def run_model_sweep(args):
    print("\n".join(sweep_lines(read_model_sweep(args.file))))
    return []


def run_mismatch(args):
    print("\n".join(mismatch_lines(args.corner, [sample_of(folder) for folder in args.runs])))
    return []


def run_mismatch_errors(args):
    print("\n".join(error_lines(args.runs)))
    return []


def setting_of(args):
    return Setting(Path(args.header), Path(args.netlist), Path(args.dir), args.temp, args.vdd, args.jobs)


# benches that simulate the extracted core at one corner, sample and supply
SIMULATION_BENCHES = {
    "model": (model_figures, "model rows from block runs of the extracted core"),
    "agreement": (agreement_figures, "model ratio against the whole circuit on transistors"),
    "ripple": (ripple_figures, "reading shift of the whole circuit under supply ripple"),
    "supply": (supply_figures, "reading shift of the whole circuit between the supply ends"),
    "supply-sweep": (supply_sweep_figures, "reading of the whole circuit at supply steps at 27 C"),
}


def run_simulation_bench(args):
    return SIMULATION_BENCHES[args.command][0](setting_of(args))


def run_logic(args):
    return logic_figures(Path(args.dir), args.records, args.step)


def run_flow(args):
    figures = []
    for corner, path in (("slow", args.slow), ("fast", args.fast)):
        setup, hold = worst_slacks(path)
        figures += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    figures.append(("route_violations", route_violations(args.drc, args.route_log)))
    return figures


def add_bench(parser):
    parser.add_argument("--header", required=True, help="models, corner and supply, as $SIGNOFF_HEADER")
    parser.add_argument("--netlist", required=True, help="cells with the extracted anotherm_core, as $SIGNOFF_NETLIST")
    parser.add_argument("--dir", required=True, help="run folder, as $SIGNOFF_DIR")
    parser.add_argument("--temp", type=float, required=True, help="run temperature in C")
    parser.add_argument("--vdd", type=float, required=True, help="run supply in volts")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs side by side")


def add_rings(parser):
    parser.add_argument("--ptat", required=True, help="ptat ring node as written in the raw file")
    parser.add_argument("--ref", required=True, help="reference ring node as written in the raw file")


def build_parser():
    parser = OneLineParser(prog="anotherm", description="Anotherm measurement and trim figures")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=OneLineParser)

    ratio = commands.add_parser("ratio", help="frequency ratio of a free-running ring pair")
    ratio.add_argument("file")
    add_rings(ratio)
    ratio.add_argument("--skip", type=float, default=0.0, help="settling time left out, in seconds")
    ratio.set_defaults(run=run_ratio)

    conversion = commands.add_parser("conversion", help="code of the last complete window against the ring ratio")
    conversion.add_argument("file")
    conversion.add_argument("--bits", type=int, required=True, help="window length is 2^BITS reference cycles")
    add_rings(conversion)
    conversion.add_argument("--window", required=True)
    conversion.add_argument("--done", required=True)
    conversion.add_argument("--code-prefix", required=True, help="code bit k is PREFIXk or PREFIXk)")
    conversion.add_argument("--vdd", type=float, default=1.2, help="logic supply in volts")
    conversion.set_defaults(run=run_conversion)

    shift = commands.add_parser("shift", help="temperature shift between two readings after two-point trim")
    shift.add_argument("--trim0", required=True, help="raw file at 0 C")
    shift.add_argument("--trim100", required=True, help="raw file at 100 C")
    shift.add_argument("--a", required=True)
    shift.add_argument("--b", required=True)
    add_rings(shift)
    shift.add_argument("--skip", type=float, default=0.0, help="settling time left out, in seconds")
    shift.set_defaults(run=run_shift)

    startup = commands.add_parser("startup", help="settling of each bias core's current into its ring after enable")
    startup.add_argument("--tran", required=True, help="raw file of the enable transient")
    startup.add_argument("--replica", required=True, help="raw file of the dc sweep of the ring input replicas")
    startup.add_argument("--operating", required=True, help="raw file of the operating point, swept down to --temp")
    startup.add_argument("--temp", type=float, required=True, help="bench temperature in C")
    startup.add_argument("--enable", type=float, required=True, help="time of the enable edge, in seconds")
    startup.set_defaults(run=run_startup)

    pull = commands.add_parser("pull", help="frequency change of each ring against the phase of a detuned ripple")
    pull.add_argument("file")
    pull.add_argument("--ring", nargs=3, action="append", required=True, metavar=("NAME", "RIPPLED", "QUIET"))
    pull.add_argument("--period", type=float, required=True, help="ripple period in seconds")
    pull.add_argument("--skip", type=float, default=0.0, help="settling time left out, in seconds")
    pull.set_defaults(run=run_pull)

    crossings = commands.add_parser("crossings", help="ripple crossings of both rings and the pull at each")
    crossings.add_argument("points", nargs="+", help="quiet point files at the corner's supply, as the sweep bench writes")
    crossings.add_argument("--temps", action="store_true", help="print the run temperature of each crossing and stop")
    crossings.add_argument("--corner", default="", help="corner name for the table")
    crossings.add_argument("--pulls", nargs="*", default=[], help="pull files of the runs at the crossings")
    crossings.set_defaults(run=run_crossings)

    sweep = commands.add_parser("sweep", help="table of a temperature sweep: ratio, trim residual and code slope")
    sweep.add_argument("points", nargs="+", help="point files with temp_c, vdd_v, ratio, f_ptat_hz and f_ref_hz")
    sweep.add_argument("--bits", type=int, default=11, help="window length is 2^BITS reference cycles")
    sweep.set_defaults(run=run_sweep)

    trim = commands.add_parser("trim", help="worst error of a sweep after two-point trim at 0 C and 100 C")
    trim.add_argument("file", help="csv with columns temp_c and reading")
    trim.set_defaults(run=run_trim)

    for name, (_, text) in SIMULATION_BENCHES.items():
        bench = commands.add_parser(name, help=text)
        add_bench(bench)
        bench.set_defaults(run=run_simulation_bench)

    logic = commands.add_parser("logic", help="control logic in Icarus with ring clocks from the model's records")
    logic.add_argument("--dir", required=True, help="run folder, as $SIGNOFF_DIR")
    logic.add_argument("--records", default=RECORDS, help="model record of each corner, {corner} in the path, glob allowed")
    logic.add_argument("--step", type=float, default=STEP_C, help="temperature step in C from -40 to 125")
    logic.set_defaults(run=run_logic)

    model_sweep = commands.add_parser("model-sweep", help="the model's ratio and error after trim, one line a degree")
    model_sweep.add_argument("file", help="model_sweep.txt of a model bench run")
    model_sweep.set_defaults(run=run_model_sweep)

    mismatch = commands.add_parser("mismatch", help="spread of the model over mismatch samples of one corner")
    mismatch.add_argument("runs", nargs="+", help="run folders of the model bench, one a sample")
    mismatch.add_argument("--corner", required=True, help="corner name for the table")
    mismatch.set_defaults(run=run_mismatch)

    mismatch_errors = commands.add_parser("mismatch-errors", help="each sample's error after trim, one line a degree")
    mismatch_errors.add_argument("runs", nargs="+", help="run folders of the model bench, one a sample")
    mismatch_errors.set_defaults(run=run_mismatch_errors)

    flow = commands.add_parser("flow", help="slack at both corners and router violations of the OpenROAD flow")
    flow.add_argument("--slow", required=True, help="timing report of flow/slack.tcl at the slow corner")
    flow.add_argument("--fast", required=True, help="timing report of flow/slack.tcl at the fast corner")
    flow.add_argument("--drc", required=True, help="violation report of the detailed router")
    flow.add_argument("--route-log", required=True, help="log of the detailed routing step")
    flow.set_defaults(run=run_flow)
    return parser


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        figures = args.run(args)
    except UsageError as error:
        message, status = str(error), 2
    except (WaveformError, MeasureError, TrimError, SweepError, ModelError, LogicBenchError,
            FlowReportError) as error:
        message, status = f"anotherm: error: {error}", 1
    except Exception as error:
        message, status = f"anotherm: internal error, {type(error).__name__}: {error}", 3
    else:
        for name, value in figures:
            print(f"{name} = {figure(value)}")
        return 0

    print(" ".join(message.split()), file=sys.stderr)
    return status

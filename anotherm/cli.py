import argparse
import sys

from .measure import MeasureError, check_conversion, read_pair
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


def run_trim(args):
    temps, readings = read_sweep_csv(args.file)
    try:
        result = sweep_trim(temps, readings)
    except TrimError as error:
        raise TrimError(f"{args.file}: {error}") from None
    return [("trim_error_c", result.worst_error)]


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

    trim = commands.add_parser("trim", help="worst error of a sweep after two-point trim at 0 C and 100 C")
    trim.add_argument("file", help="csv with columns temp_c and reading")
    trim.set_defaults(run=run_trim)
    return parser


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        figures = args.run(args)
    except UsageError as error:
        message, status = str(error), 2
    except (WaveformError, MeasureError, TrimError) as error:
        message, status = f"anotherm: error: {error}", 1
    except Exception as error:
        message, status = f"anotherm: internal error, {type(error).__name__}: {error}", 3
    else:
        for name, value in figures:
            print(f"{name} = {figure(value)}")
        return 0

    print(" ".join(message.split()), file=sys.stderr)
    return status

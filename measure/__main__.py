"""Measurement command line"""

import argparse
import math
import re
import sys

from . import (MeasureError, damping, deviation_db, f0_q, function_gains, gain_db_at,
               loop_margins, notch_depth_db, read_wrdata, settle_time, settle_tone_time, thd_pct)


class _Parser(argparse.ArgumentParser):
    # Report usage errors on one line like every other failure
    def error(self, message):
        raise MeasureError(message)


def _positive_int(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} is not a positive count")
    return value


def _finite(text):
    value = float(text)
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text} is not a finite number")
    return value


def _name(text):
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", text):
        raise argparse.ArgumentTypeError(f"'{text}' is not a valid figure name")
    return text


def _bp(arguments):
    frequency, (response,) = read_wrdata(arguments.file, complex_values=True)
    f0, q, peak_db = f0_q(frequency, response)
    return [("f0_mhz", f0 / 1e6), ("q", q), ("peak_db", peak_db),
            ("damping", damping(frequency, response))]


def _br(arguments):
    frequency, (response,) = read_wrdata(arguments.file, complex_values=True)
    depth_db, notch = notch_depth_db(frequency, response)
    return [("depth_db", depth_db), ("notch_mhz", notch / 1e6)]


def _gain(arguments):
    frequency, (response,) = read_wrdata(arguments.file, complex_values=True)
    return [(arguments.name, gain_db_at(frequency, response, arguments.at))]


def _deviation(arguments):
    frequency, (response,) = read_wrdata(arguments.file, complex_values=True)
    return [(arguments.name, deviation_db(frequency, response, arguments.low, arguments.high))]


def _thd(arguments):
    time, (values,) = read_wrdata(arguments.file)
    return [("thd_pct", thd_pct(time, values, arguments.freq, arguments.periods,
                                arguments.harmonics))]


def _function(arguments):
    time, (source, output) = read_wrdata(arguments.file, vectors=2)
    if_gain_db, selectivity_db = function_gains(
        time, source, output, arguments.if_frequency, arguments.image, arguments.periods)
    return [("if_gain_db", if_gain_db), ("selectivity_db", selectivity_db)]


def _settle(arguments):
    time, (values,) = read_wrdata(arguments.file)
    seconds = settle_time(time, values, arguments.t0, arguments.tol_pct)
    return [(arguments.name, seconds * 1e6)]


def _settle_tone(arguments):
    time, (values,) = read_wrdata(arguments.file)
    seconds = settle_tone_time(time, values, arguments.t0, arguments.freq, arguments.tol_db)
    return [(arguments.name, seconds * 1e6)]


def _loop(arguments):
    frequency, (loop_gain,) = read_wrdata(arguments.file, complex_values=True)
    peak_db, margin_deg, gain_margin_db = loop_margins(frequency, loop_gain)
    figures = [(f"{arguments.name}_peak_db", peak_db), (f"{arguments.name}_margin_deg", margin_deg)]
    if gain_margin_db is not None:
        figures.append((f"{arguments.name}_gain_margin_db", gain_margin_db))
    return figures


def _parser():
    parser = _Parser(prog="python3 -m measure",
                     description="Measure figures from ngspice wrdata files.")
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    # AC responses
    command = commands.add_parser("bp", help="f0, Q and peak gain of a band-pass response")
    command.add_argument("file")
    command.set_defaults(run=_bp)
    command = commands.add_parser("br", help="notch depth and frequency of a band-reject response")
    command.add_argument("file")
    command.set_defaults(run=_br)
    command = commands.add_parser("gain", help="gain in dB at one frequency")
    command.add_argument("file")
    command.add_argument("--at", type=_finite, required=True, help="frequency (Hz)")
    command.add_argument("--name", type=_name, required=True)
    command.set_defaults(run=_gain)
    command = commands.add_parser("deviation", help="largest distance from 0 dB over a band")
    command.add_argument("file")
    command.add_argument("--from", dest="low", type=_finite, required=True, help="band start (Hz)")
    command.add_argument("--to", dest="high", type=_finite, required=True, help="band end (Hz)")
    command.add_argument("--name", type=_name, required=True)
    command.set_defaults(run=_deviation)

    # Transient tones
    command = commands.add_parser("thd", help="THD over the last whole periods")
    command.add_argument("file")
    command.add_argument("--freq", type=_finite, required=True, help="fundamental (Hz)")
    command.add_argument("--periods", type=_positive_int, required=True)
    command.add_argument("--harmonics", type=_positive_int, default=9)
    command.set_defaults(run=_thd)
    command = commands.add_parser("function", help="IF gain and image selectivity")
    command.add_argument("file")
    command.add_argument("--if", dest="if_frequency", type=_finite, required=True,
                         help="IF tone (Hz)")
    command.add_argument("--image", type=_finite, required=True, help="image tone (Hz)")
    command.add_argument("--periods", type=_positive_int, required=True)
    command.set_defaults(run=_function)

    # Settling
    command = commands.add_parser("settle", help="settling time of a bias")
    command.add_argument("file")
    command.add_argument("--t0", type=_finite, required=True, help="release time (s)")
    command.add_argument("--tol-pct", type=_finite, required=True)
    command.add_argument("--name", type=_name, required=True)
    command.set_defaults(run=_settle)
    command = commands.add_parser("settle-tone", help="settling time of a tone amplitude")
    command.add_argument("file")
    command.add_argument("--t0", type=_finite, required=True, help="release time (s)")
    command.add_argument("--freq", type=_finite, required=True, help="tone (Hz)")
    command.add_argument("--tol-db", type=_finite, required=True)
    command.add_argument("--name", type=_name, required=True)
    command.set_defaults(run=_settle_tone)

    # Loop gain
    command = commands.add_parser("loop", help="peak gain, phase margin and gain margin of a loop")
    command.add_argument("file")
    command.add_argument("--name", type=_name, required=True)
    command.set_defaults(run=_loop)
    return parser


def main(argv=None):
    try:
        arguments = _parser().parse_args(argv)
        figures = arguments.run(arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"measure: error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    # Print only once every figure is known
    for name, value in figures:
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

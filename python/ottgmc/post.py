"""Figures for the bench post scripts, printed as name = value."""

import argparse
import math
import sys

from . import noise, response, tone
from .data import DataError, read_columns

MIN_AC_ROWS = 10
MIN_NOISE_ROWS = 10
MIN_TONE_ROWS = 100


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"error: {message}", file=sys.stderr)
        sys.exit(2)


def _report(figures):
    # nothing is printed unless every figure was measured
    for name, value in figures:
        if not math.isfinite(value):
            raise DataError(f"{name} is {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def _ac(arguments):
    data = read_columns(arguments.file, 2, MIN_AC_ROWS)
    freq, gain_db = data[:, 0], data[:, 1]
    target, tag = arguments.target, arguments.tag
    edge_hz = response.edge(freq, gain_db, target)
    figures = [
        (f"edge_{tag}_hz", edge_hz),
        (f"edge_err_{tag}_pct", response.edge_error_pct(edge_hz, target)),
        (f"ripple_{tag}_db", response.ripple_db(freq, gain_db, target, edge_hz)),
        (f"atten_{tag}_db", response.attenuation_db(freq, gain_db, target, edge_hz)),
    ]
    _report(figures)


def _tone(arguments):
    data = read_columns(arguments.file, 4, MIN_TONE_ROWS)
    time, output_value, input_value = data[:, 0], data[:, 1], data[:, 3]
    window = (arguments.f0, arguments.start, arguments.periods)
    _report([
        ("thd_dbc", tone.thd_dbc(time, output_value, *window)),
        ("gain_db", tone.gain_db(time, output_value, input_value, *window)),
    ])


def _noise(arguments):
    data = read_columns(arguments.file, 2, MIN_NOISE_ROWS)
    rms = noise.integrated_rms(data[:, 0], data[:, 1], arguments.flow, arguments.fhigh)
    _report([("vin_uvrms", rms * 1e6)])


def _parser():
    parser = _Parser(prog="python -m ottgmc.post", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True, parser_class=_Parser)

    ac = commands.add_parser("ac", help="edge, edge error, ripple and attenuation from frequency and gain in dB")
    ac.add_argument("file")
    ac.add_argument("--target", type=float, required=True, help="target edge in Hz")
    ac.add_argument("--tag", required=True, help="mode tag in the figure names, such as 2m5")
    ac.set_defaults(run=_ac)

    tone_command = commands.add_parser("tone", help="THD and gain from time, output, time, input")
    tone_command.add_argument("file")
    tone_command.add_argument("--f0", type=float, required=True, help="tone frequency in Hz")
    tone_command.add_argument("--start", type=float, required=True, help="window start in s")
    tone_command.add_argument("--periods", type=int, required=True, help="whole periods in the window")
    tone_command.set_defaults(run=_tone)

    noise_command = commands.add_parser("noise", help="integrated input noise from frequency and density")
    noise_command.add_argument("file")
    noise_command.add_argument("--flow", type=float, required=True, help="band start in Hz")
    noise_command.add_argument("--fhigh", type=float, required=True, help="band end in Hz")
    noise_command.set_defaults(run=_noise)
    return parser


def run_script(function):
    """Run a bench post script's main, turning a bad or missing record into an error line and exit 1."""
    try:
        function()
    except (DataError, KeyError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    arguments = _parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

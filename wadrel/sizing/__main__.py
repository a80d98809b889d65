import argparse
import math
import os
import subprocess
import sys
import time

from wadrel.sizing import characterise, design
from wadrel.sizing.equations import worked_example


def finite_float(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"not a finite number: {text!r}")
    return value


def build_parser():
    parser = argparse.ArgumentParser(prog="python3 -m wadrel.sizing")
    commands = parser.add_subparsers(dest="command", required=True)

    # Defaults are the letter's example
    example = commands.add_parser(
        "worked-example", help="work equation (3) and the full expression on one example"
    )
    example.add_argument("--gain", type=finite_float, default=100.0, help="amplifier gain A, error input to VOUT")
    example.add_argument("--beta", type=finite_float, default=1.0, help="feedback factor of the example")
    example.add_argument("--ro", type=finite_float, default=10.0, help="pass-device output resistance R_o in Ohm")
    example.add_argument("--ratio", type=finite_float, default=1000.0, help="sense ratio C")
    example.add_argument("--rlow", type=finite_float, default=100.0, help="lift resistor R_low in Ohm")
    example.add_argument(
        "--our-beta", type=finite_float, default=1.2 / 3.3, help="feedback factor of our regulator, for the error factor"
    )

    commands.add_parser("characterise", help="simulate the pass unit, R_low, the first stage and the gate node, rewrite the tables")

    defaults = design.Choices()
    sizing = commands.add_parser("design", help="size the regulator from the tables")
    sizing.add_argument("--pass-table", default=str(characterise.PASS_TABLE), help="pass unit table")
    sizing.add_argument("--parts-table", default=str(characterise.PARTS_TABLE), help="table of the parts of R_low")
    sizing.add_argument("--stage-table", default=str(characterise.STAGE_TABLE), help="first stage table")
    sizing.add_argument("--gate-table", default=str(characterise.GATE_TABLE), help="gate node table")
    sizing.add_argument("--string-table", default=str(characterise.STRING_TABLE), help="table of R_low as drawn")
    sizing.add_argument("--loop-gain", type=finite_float, default=defaults.loop_gain, help="A·beta at 27 C")
    sizing.add_argument("--imax", type=finite_float, default=defaults.imax, help="largest load in A")
    sizing.add_argument("--gate-floor", type=finite_float, default=defaults.gate_floor,
                        help="lowest gate voltage of the driver in dropout at slow and hot")
    sizing.add_argument("--margin", type=finite_float, default=defaults.margin,
                        help="margin on the pass current and on the trim range")
    sizing.add_argument("--sense-divide", type=int, default=defaults.sense_divide,
                        help="divide-down after the sense unit, so C = pass units x this")
    return parser


def main(argv=None):
    parser = build_parser()
    args = parser.parse_args(argv)

    if args.command == "worked-example":
        try:
            rows = worked_example(args.gain, args.beta, args.ro, args.ratio, args.rlow, args.our_beta)
        except ValueError as error:
            parser.error(str(error))
        for name, value in rows:
            print(f"{name} = {value:.6g}")

    elif args.command == "characterise":
        pdk_root = os.environ.get("PDK_ROOT")
        start = time.monotonic()
        try:
            if not pdk_root:
                raise ValueError("PDK_ROOT is not set")
            counts = characterise.characterise(pdk_root)
        except (OSError, RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
            print(f"characterise: cannot run: {error}", file=sys.stderr)
            sys.exit(2)
        print(f"pass_rows = {counts[0]}")
        print(f"parts_rows = {counts[1]}")
        print(f"stage_rows = {counts[2]}")
        print(f"gate_rows = {counts[3]}")
        print(f"string_rows = {counts[4]}")
        print(f"seconds = {time.monotonic() - start:.0f}")

    elif args.command == "design":
        choices = design.Choices(args.loop_gain, args.imax, args.gate_floor, args.margin, args.sense_divide)
        try:
            rows = design.design(args.pass_table, args.parts_table, choices, args.stage_table, args.gate_table,
                                 args.string_table)
        except ValueError as error:
            parser.error(str(error))
        for name, value in rows:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()

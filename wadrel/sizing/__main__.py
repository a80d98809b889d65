import argparse
import math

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


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------
# __main__.py  Command line of the additive-delay model
# ----------------------------------------------------------------------
import argparse
import sys

from .figures import NOTE, SEED, evaluate
from .parameters import ModelError, load


class Arguments(argparse.ArgumentParser):
    # argparse exits with 2, and the bench reads every failure as 1
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"model: {message}", file=sys.stderr)
        sys.exit(1)


def main(argv=None):
    parser = Arguments(prog="python3 -m model",
                       description="Figures of the additive-delay model from a parameter file.")
    parser.add_argument("parameters", help="parameter file (JSON) written by the model bench")
    parser.add_argument("--deltas", metavar="FILE", help="write the drawn all-zero differences here")
    parser.add_argument("--seed", type=int, default=SEED, help=f"seed of the draw (default {SEED})")
    arguments = parser.parse_args(argv)

    try:
        parameters = load(arguments.parameters)
        figures = evaluate(parameters, seed=arguments.seed, deltas_path=arguments.deltas)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(NOTE)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

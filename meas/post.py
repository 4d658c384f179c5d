"""Post-processor plumbing."""

import os
import sys

from .waveform import MeasureError


def data_path(name):
    """Path of a run's file in the folder named by SIGNOFF_DIR."""
    root = os.environ.get("SIGNOFF_DIR")
    if not root:
        raise MeasureError("SIGNOFF_DIR is not set")
    return os.path.join(root, name)


def number(x):
    """Plain decimal text of a figure, no exponent."""
    text = f"{x:.9f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def emit(figures, out=sys.stdout):
    """Print figures one per line as `name = number`."""
    for name, value in figures.items():
        print(f"{name} = {number(value)}", file=out)


def run(main, prog, argv=None):
    """Run main(argv); on MeasureError print it and return 1."""
    try:
        emit(main(argv))
    except MeasureError as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1
    return 0


def run_refusing(main, prog, argv=None):
    """Run main(argv) -> (figures, refusals): print the figures and each refusal (on
    stderr); on MeasureError, an error of the run, print it and return 1."""
    try:
        figures, refusals = main(argv)
    except MeasureError as err:
        print(f"{prog}: error: {err}", file=sys.stderr)
        return 1
    emit(figures)
    for why in refusals:
        print(f"{prog}: refused: {why}", file=sys.stderr)
    return 0

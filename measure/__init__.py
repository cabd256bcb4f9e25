"""Figures of the capacitive link from the waveforms that a bench writes."""

import sys


class MeasureError(Exception):
    """A figure that can't be measured from this run."""


def measured(measure):
    """What measure returns, or its failure printed and exit status 1, as signoff expects of a command."""
    try:
        return measure()
    except MeasureError as problem:
        print(f"Error: {problem}", file=sys.stderr)
        sys.exit(1)

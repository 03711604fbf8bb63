import argparse
import os
import sys

from .wrdata import RecordError


def record_path(name):
    """A record in the run folder that signoff names in SIGNOFF_DIR, else here."""
    return os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def main(parse, compute):
    """Run a figure script; any unreadable record fails with a non-zero exit."""
    parser = argparse.ArgumentParser()
    parse(parser)
    args = parser.parse_args()
    try:
        compute(args)
    except (RecordError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

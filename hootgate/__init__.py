# hoot-gate measurement code

import sys


class Failure(Exception):
    """A measurement that cannot give a trustworthy figure."""


def progress(command, text):
    print(f"{command}: {text}", file=sys.stderr, flush=True)


def run_main(command, main, argv=None):
    # Report a failure on stderr and exit non-zero, so that signoff counts the run as failed
    try:
        main(argv)
    except Failure as failure:
        print(f"{command}: failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)

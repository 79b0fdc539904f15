"""Entry point shared by the command benches."""

import sys

from pllbench import measure, spice


def guarded(main, tag):
    """Run a bench's main; a failed simulation or measurement exits non-zero."""
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, RuntimeError, ValueError) as error:
        print(f"{tag}: FAILED: {error}", flush=True)
        sys.exit(1)

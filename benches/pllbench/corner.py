"""Corner settings that signoff passes to a command bench."""

import os


def _number(name):
    value = os.environ.get(name)
    if value is None:
        raise RuntimeError(f"{name} is not set; run the bench through signoff")
    try:
        return float(value)
    except ValueError as error:
        raise RuntimeError(f"{name} = {value!r} is not a number") from error


def supplies():
    """Return vdd and vcc of the corner."""
    return _number("SIGNOFF_VDD"), _number("SIGNOFF_VCC")


def temperature():
    """Return the corner's temperature in degrees C."""
    return _number("SIGNOFF_TEMP")


def name():
    return os.environ.get("SIGNOFF_CORNER", "unknown")


def process(table, what):
    """Return the corner's process (tt, ss or ff), which must be a key of table."""
    process = os.environ.get("SIGNOFF_PROCESS", "")
    if process not in table:
        raise RuntimeError(f"no {what} for process {process!r}")
    return process

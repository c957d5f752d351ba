import math

from .wrdata import MeasureError


def emit(result):
    """Print name = value lines, only once every value is known to be finite."""
    for name, value in result:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in result:
        print(f"{name} = {value:.7g}")

import math
import numbers

# TESTER TIMING
FILTER_TAU_SECONDS = 5e-9                       # detector output, slowest corner and crossing
STEP_SECONDS = 5 * FILTER_TAU_SECONDS + 10e-9   # dwell on each code, reading included
READING_PERIODS = {"l1": 16, "l2": 12}          # carrier periods averaged at the end of the dwell, about 10 ns

# The detector passes the carrier itself to its output, so a reading over a part period would
# carry a share of that ripple. The tester's aperture therefore spans whole carrier periods.


def search(read, codes=range(8)):
    """Read every code once, in order, and keep the first code with the highest reading."""
    codes = list(codes)
    if not codes:
        raise ValueError("no trim codes to search")

    readings = []
    chosen = None
    best = None
    for code in codes:
        reading = float(read(code))
        if not math.isfinite(reading):
            raise ValueError(f"reading at code {code} is not finite: {reading}")
        readings.append(reading)
        if best is None or reading > best:
            chosen, best = code, reading
    return chosen, readings


def contrast(readings, chosen):
    """Chosen reading over the highest reading two or more codes away."""
    readings = [float(reading) for reading in readings]
    if not all(math.isfinite(reading) for reading in readings):
        raise ValueError("readings hold non-finite values")
    if isinstance(chosen, bool) or not isinstance(chosen, numbers.Integral):
        raise ValueError(f"chosen code must be an integer, got {chosen!r}")
    if not 0 <= chosen < len(readings):
        raise ValueError(f"chosen code {chosen} is not one of the {len(readings)} readings")

    distant = [reading for code, reading in enumerate(readings) if abs(code - chosen) >= 2]
    if not distant:
        raise ValueError(f"no code two or more steps away from code {chosen}")
    return readings[chosen] - max(distant)

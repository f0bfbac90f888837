import math


def step_law(currents):
    """Step errors of a DAC's output current, listed by code from the lowest.

    Returns (largest |step / mean step - 1| in LSB, whether every step rises,
    ratio of the last current to the first). The mean step is the end-point
    one, (last - first) / (codes - 1).
    """
    try:
        values = [float(value) for value in currents]
    except (TypeError, ValueError):
        raise ValueError(f"DAC currents are not numbers: {currents!r}") from None
    if len(values) < 3:
        raise ValueError(f"a DAC law needs at least three codes, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError("DAC currents hold NaN or infinite values")
    if values[0] <= 0:
        raise ValueError(f"DAC current at the lowest code is {values[0]:g}, not positive")
    mean_step = (values[-1] - values[0]) / (len(values) - 1)
    if mean_step <= 0:
        raise ValueError(f"DAC current falls from {values[0]:g} to {values[-1]:g} over the codes")

    steps = [high - low for low, high in zip(values, values[1:])]
    largest = max(abs(step / mean_step - 1) for step in steps)
    rising = all(step > 0 for step in steps)
    return largest, rising, values[-1] / values[0]

import math

PIN_NAMES = ("code0", "code1", "code2", "code3", "code4", "code5", "range")


def logic_level(low, high, supply, name):
    """1 or 0 for a pin that stayed above 90 % or below 10 % of supply over the window."""
    try:
        low, high, supply = float(low), float(high), float(supply)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: levels are not numbers") from None
    if not all(math.isfinite(value) for value in (low, high, supply)) or supply <= 0:
        raise ValueError(f"{name}: levels {low!r} to {high!r} against a {supply!r} V supply")
    if low > high:
        raise ValueError(f"{name}: lowest level {low:g} V lies above the highest {high:g} V")
    if low >= 0.9 * supply:
        return 1
    if high <= 0.1 * supply:
        return 0
    raise ValueError(f"{name}: moved between {low:g} V and {high:g} V, not a static logic level of {supply:g} V")


def code_from_pins(figures, supply):
    """Code (code0 the least significant bit) and range of static pins.

    figures holds NAME_min and NAME_max for every pin in PIN_NAMES, as the
    deck's measures print them.
    """
    bits = {}
    for name in PIN_NAMES:
        keys = (f"{name}_min", f"{name}_max")
        missing = [key for key in keys if key not in figures]
        if missing:
            raise ValueError("no pin level " + " ".join(missing))
        bits[name] = logic_level(figures[keys[0]], figures[keys[1]], supply, name)
    code = sum(bits[f"code{index}"] << index for index in range(6))
    return code, bits["range"]

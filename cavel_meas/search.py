import math


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} is {value}")
    return value


def nearest_code(cutoff_of_code, target_hz, lo=0, hi=63, max_runs=10):
    """Code whose cutoff lies nearest target_hz, by bisection.

    cutoff_of_code must rise with the code. The search brackets the target
    between two neighbouring codes and picks the nearer of the two (the
    lower one on a tie), or the end code when the target lies outside the
    range. Returns (code, cutoff, [(code, cutoff), ...] in the order run).
    """
    target_hz = _finite(target_hz, "target frequency")
    if int(lo) != lo or int(hi) != hi or not lo < hi:
        raise ValueError(f"code range {lo!r} to {hi!r} is not a rising pair of integers")
    if max_runs < 1:
        raise ValueError("max_runs must be at least 1")
    lo, hi = int(lo), int(hi)
    cutoffs = {}
    tried = []

    def run(code):
        if len(tried) >= max_runs:
            raise ValueError(f"code search needs more than {max_runs} runs")
        value = _finite(cutoff_of_code(code), f"cutoff at code {code}")
        if value <= 0:
            raise ValueError(f"cutoff at code {code} is {value:g} Hz")
        for other, known in cutoffs.items():
            if (other < code and known > value) or (other > code and known < value):
                raise ValueError(
                    f"cutoff falls from {known:g} Hz at code {other} to {value:g} Hz at code {code}")
        cutoffs[code] = value
        tried.append((code, value))
        return value

    below, above = lo - 1, hi + 1
    while above - below > 1:
        middle = (below + above) // 2
        if run(middle) <= target_hz:
            below = middle
        else:
            above = middle

    candidates = [code for code in (below, above) if lo <= code <= hi]
    code = min(candidates, key=lambda c: (abs(cutoffs[c] - target_hz), c))
    return code, cutoffs[code], tried


def largest_amplitude(hd3_of_amplitude, limit_dbc=-40.0, tol_db=0.5, *, a_lo, a_hi, max_runs=8, amp_tol=None):
    """Largest simulated amplitude whose HD3 lies within tol_db below limit_dbc.

    hd3_of_amplitude must rise with the amplitude. a_hi is run first, then
    a_lo, and the bracket between the largest amplitude that meets the limit
    and the smallest that misses it is narrowed by interpolating HD3 against
    log amplitude towards limit_dbc - tol_db / 2. When the same end has moved
    twice in a row (HD3 bending against the straight line), the step is a
    secant through that end's last two points, or the geometric midpoint where
    they show no rise. A step is kept inside the middle 80 % of the bracket.

    Returns (amplitude, hd3, runs, status), where runs lists (amplitude,
    hd3) in the order run and status is one of:
      'within_tol'      the returned amplitude meets the limit within tol_db
      'a_hi_meets'      a_hi itself meets the limit, so the answer is at least a_hi
      'a_lo_misses'     a_lo already misses the limit (the returned point fails)
      'bracket_closed'  with amp_tol given: the largest amplitude that meets the limit and the
                        smallest that misses it lie within a factor 1 + amp_tol of each other (HD3
                        rising too steeply there for tol_db); the one that meets is returned
      'runs_exhausted'  max_runs ran out; the largest amplitude that met is returned
    """
    a_lo = _finite(a_lo, "a_lo")
    a_hi = _finite(a_hi, "a_hi")
    limit_dbc = _finite(limit_dbc, "limit")
    tol_db = _finite(tol_db, "tolerance")
    if not 0 < a_lo < a_hi:
        raise ValueError(f"amplitudes must satisfy 0 < a_lo < a_hi, not {a_lo:g} and {a_hi:g}")
    if tol_db <= 0:
        raise ValueError("tolerance must be positive")
    if max_runs < 2:
        raise ValueError("max_runs must be at least 2")
    if amp_tol is not None and not _finite(amp_tol, "amplitude tolerance") > 0:
        raise ValueError("amplitude tolerance must be positive")
    runs = []

    def run(amplitude):
        hd3 = _finite(hd3_of_amplitude(amplitude), f"HD3 at amplitude {amplitude:g}")
        runs.append((amplitude, hd3))
        return hd3

    hd3_hi = run(a_hi)
    if hd3_hi <= limit_dbc:
        return a_hi, hd3_hi, runs, "a_hi_meets"
    hd3_lo = run(a_lo)
    if hd3_lo > limit_dbc:
        return a_lo, hd3_lo, runs, "a_lo_misses"
    if hd3_lo >= limit_dbc - tol_db:
        return a_lo, hd3_lo, runs, "within_tol"

    meet, miss = (a_lo, hd3_lo), (a_hi, hd3_hi)
    sides = {"meet": [meet], "miss": [miss]}
    goal = limit_dbc - tol_db / 2
    last_moved, repeats = None, 0
    while len(runs) < max_runs:
        low, high = math.log(meet[0]), math.log(miss[0])
        width = high - low
        if repeats >= 2:
            # the same end moved twice: a secant through that end's last two points, where HD3 still rises
            (a1, h1), (a2, h2) = sides[last_moved][-2:]
            slope = (h2 - h1) / (math.log(a2) - math.log(a1))
            step = math.log(a2) + (goal - h2) / slope if slope > 0 else low + width / 2
        elif miss[1] <= meet[1]:
            step = low + width / 2
        else:
            step = low + (goal - meet[1]) / (miss[1] - meet[1]) * width
        step = min(max(step, low + 0.1 * width), high - 0.1 * width)
        amplitude = math.exp(step)

        hd3 = run(amplitude)
        if hd3 <= limit_dbc:
            meet, moved = (amplitude, hd3), "meet"
            if hd3 >= limit_dbc - tol_db:
                return amplitude, hd3, runs, "within_tol"
        else:
            miss, moved = (amplitude, hd3), "miss"
        sides[moved].append((amplitude, hd3))
        if amp_tol is not None and miss[0] <= meet[0] * (1 + amp_tol):
            return meet[0], meet[1], runs, "bracket_closed"
        repeats = repeats + 1 if moved == last_moved else 1
        last_moved = moved
    return meet[0], meet[1], runs, "runs_exhausted"


# statuses of largest_amplitude whose amplitude may set a figure
_SETTLED = {"within_tol": True, "a_hi_meets": True, "bracket_closed": True, "a_lo_misses": False,
            "runs_exhausted": False}


def amplitude_settled(status):
    """True where largest_amplitude's answer may be reported: it met the limit within the
    tolerance, its bracket closed within the amplitude tolerance on an amplitude that meets
    the limit, or its largest amplitude met the limit. An unknown status fails."""
    if status not in _SETTLED:
        raise ValueError(f"unknown search status {status!r}")
    return _SETTLED[status]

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
    run, cutoffs, tried = _code_runner(cutoff_of_code, max_runs)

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


# statuses of largest_amplitude and amplitude_at_limit whose amplitude may set a figure
_SETTLED = {"within_tol": True, "a_hi_meets": True, "bracket_closed": True, "a_lo_misses": False,
            "runs_exhausted": False, "largest_meets": False, "outside_tol": False}


def amplitude_settled(status):
    """True where a search's answer may be reported: it read within the tolerance of the limit,
    or (largest_amplitude) its bracket closed within the amplitude tolerance on an amplitude that
    meets the limit, or its a_hi met the limit. amplitude_at_limit's largest_meets and outside_tol
    are not settled. An unknown status fails."""
    if status not in _SETTLED:
        raise ValueError(f"unknown search status {status!r}")
    return _SETTLED[status]


def _code_runner(cutoff_of_code, max_runs):
    """run(code) for a code search: each cutoff finite, positive and never below that of a lower code."""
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

    return run, cutoffs, tried


def nearest_code_by_law(cutoff_of_code, target_hz, start, offset=12, lo=0, hi=63, max_runs=6):
    """nearest_code's answer in fewer runs, from the DAC law fc = K (offset + code).

    start is run first. Each next code is the rounded prediction through the codes run so far: from one
    point fc proportional to offset + code, from more a straight line (code against cutoff) through the
    two whose cutoffs lie nearest the target; it is kept inside the codes that can still hold the answer.
    The search ends as nearest_code does, with the target between two neighbouring codes that were both
    run, or beyond an end code that was run with its neighbour; the nearer code wins, the lower on a tie.
    Returns (code, cutoff, [(code, cutoff), ...] in the order run).
    """
    target_hz = _finite(target_hz, "target frequency")
    if int(lo) != lo or int(hi) != hi or not lo < hi:
        raise ValueError(f"code range {lo!r} to {hi!r} is not a rising pair of integers")
    try:
        whole = int(start) == start
    except (TypeError, ValueError, OverflowError):
        whole = False
    if not whole or not lo <= start <= hi:
        raise ValueError(f"start code {start!r} is not a code from {lo} to {hi}")
    offset = _finite(offset, "DAC offset")
    if offset + lo <= 0:
        raise ValueError(f"DAC offset {offset:g} leaves no current at code {lo}")
    if max_runs < 1:
        raise ValueError("max_runs must be at least 1")
    lo, hi, start = int(lo), int(hi), int(start)
    run, cutoffs, tried = _code_runner(cutoff_of_code, max_runs)

    code = start
    while True:
        run(code)
        met = [c for c, value in cutoffs.items() if value <= target_hz]
        missed = [c for c, value in cutoffs.items() if value > target_hz]
        below = max(met) if met else lo - 1
        above = min(missed) if missed else hi + 1
        if below == hi and hi - 1 not in cutoffs:
            code = hi - 1          # beyond the top: the neighbour shows the trend
            continue
        if above == lo and lo + 1 not in cutoffs:
            code = lo + 1
            continue
        if above - below == 1:
            break
        if len(tried) == 1:
            prediction = (offset + start) * target_hz / cutoffs[start] - offset
        else:
            (c1, f1), (c2, f2) = sorted(tried, key=lambda point: (abs(point[1] - target_hz), point[0]))[:2]
            # equal cutoffs give no slope: halve the codes left
            prediction = c1 + (target_hz - f1) * (c2 - c1) / (f2 - f1) if f2 != f1 else (below + above) / 2
        # the codes between below and above are the ones not yet run
        code = min(max(math.floor(prediction + 0.5), below + 1, lo), above - 1, hi)

    candidates = [c for c in (below, above) if lo <= c <= hi]
    code = min(candidates, key=lambda c: (abs(cutoffs[c] - target_hz), c))
    return code, cutoffs[code], tried


def _log_step(meet, miss, third, limit_dbc):
    """log amplitude where HD3 reaches limit_dbc between meet and miss, with HD3 against log amplitude a
    straight line through the two, or a parabola through them and third (HD3 bends upwards near
    clipping, so a straight line falls short); the line where the parabola gives no root inside."""
    (x0, h0), (x1, h1) = (math.log(meet[0]), meet[1]), (math.log(miss[0]), miss[1])
    # h0 <= limit < h1, so the line's root lies inside the bracket
    line = x0 + (limit_dbc - h0) / (h1 - h0) * (x1 - x0)
    if third is None:
        return line
    x2, h2 = math.log(third[0]), third[1]
    if x2 in (x0, x1):
        return line
    # h = h0 + slope u + curve u (u - (x1 - x0)) with u = x - x0
    slope = (h1 - h0) / (x1 - x0)
    curve = ((h2 - h1) / (x2 - x1) - slope) / (x2 - x0)
    if curve == 0:
        return line
    b = slope - curve * (x1 - x0)
    discriminant = b * b - 4 * curve * (h0 - limit_dbc)
    if discriminant < 0:
        return line
    roots = [x0 + (-b + sign * math.sqrt(discriminant)) / (2 * curve) for sign in (1, -1)]
    inside = [root for root in roots if x0 <= root < x1]
    return inside[0] if len(inside) == 1 else line


def amplitude_at_limit(hd3_of_amplitude, limit_dbc=-40.0, tol_db=0.5, *, a_lo, a_hi, a_ext=None, max_runs=4):
    """Amplitude whose HD3 reads within tol_db of limit_dbc, from two runs that bracket it and interpolation.

    hd3_of_amplitude(amplitude, final) must rise with the amplitude; final is True on the runs whose
    amplitude may be the answer. a_hi is run first, then a_lo where a_hi misses the limit or a_ext where it
    meets it. Between the largest amplitude that meets the limit and the smallest that misses it, HD3 in
    dBc is taken as a straight line against log amplitude, and the amplitude where it reaches limit_dbc is
    run (final). While that run reads more than tol_db off the limit and runs remain, the step is taken
    again inside the new bracket, on a parabola through its two ends and the other run nearest the limit.
    No run lies above the largest of a_hi and a_ext, and only an interpolated run can be the answer.

    Returns (amplitude, hd3, runs, status), where runs lists (amplitude, hd3) in the order run and status is:
      'within_tol'     an interpolated run reads within tol_db of the limit; it is returned
      'a_lo_misses'    a_lo misses the limit, so the answer lies below a_lo; a_lo is returned
      'largest_meets'  the largest amplitude run meets the limit, so the answer lies above it; it is returned
      'outside_tol'    every interpolated run read more than tol_db off the limit; the largest amplitude
                       that met is returned
    """
    a_lo = _finite(a_lo, "a_lo")
    a_hi = _finite(a_hi, "a_hi")
    ends = [a_lo, a_hi] + ([] if a_ext is None else [_finite(a_ext, "a_ext")])
    limit_dbc = _finite(limit_dbc, "limit")
    tol_db = _finite(tol_db, "tolerance")
    if not 0 < a_lo < a_hi or (a_ext is not None and not a_hi < ends[2]):
        raise ValueError("amplitudes must satisfy 0 < a_lo < a_hi < a_ext, not "
                         + ", ".join(f"{value:g}" for value in ends))
    if tol_db <= 0:
        raise ValueError("tolerance must be positive")
    if max_runs < 3:
        raise ValueError("max_runs must be at least 3: two to bracket the limit and one between them")
    runs = []

    def run(amplitude, final):
        hd3 = _finite(hd3_of_amplitude(amplitude, final), f"HD3 at amplitude {amplitude:g}")
        runs.append((amplitude, hd3))
        return hd3

    hd3_hi = run(a_hi, False)
    if hd3_hi > limit_dbc:
        meet, miss = (a_lo, run(a_lo, False)), (a_hi, hd3_hi)
        if meet[1] > limit_dbc:
            return a_lo, meet[1], runs, "a_lo_misses"
    elif a_ext is None:
        return a_hi, hd3_hi, runs, "largest_meets"
    else:
        meet, miss = (a_hi, hd3_hi), (a_ext, run(a_ext, False))
        if miss[1] <= limit_dbc:
            return a_ext, miss[1], runs, "largest_meets"

    while len(runs) < max_runs:
        others = [point for point in runs if point not in (meet, miss)]
        third = min(others, key=lambda point: abs(point[1] - limit_dbc)) if others else None
        amplitude = math.exp(_log_step(meet, miss, third, limit_dbc))
        hd3 = run(amplitude, True)
        if abs(hd3 - limit_dbc) <= tol_db:
            return amplitude, hd3, runs, "within_tol"
        if hd3 <= limit_dbc:
            meet = (amplitude, hd3)
        else:
            miss = (amplitude, hd3)
    return meet[0], meet[1], runs, "outside_tol"

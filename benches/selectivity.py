from cavel_bench import environment, figure, response
from cavel_meas import acmeas, search

env = environment()

responses = {}


def cutoff_of(code):
    responses[code] = response(code, 1, env)
    return acmeas.cutoff_hz(*responses[code])


code, fc, tried = search.nearest_code(cutoff_of, 1e9)
frequency, gain = responses[code]
figure("code", code)
figure("cutoff_mhz", fc / 1e6)
figure("ripple_db", acmeas.ripple_db(frequency, gain, 10e6, 0.95 * fc))
figure("rejection_db", acmeas.rejection_db(frequency, gain, fc))

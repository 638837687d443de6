import math

CODE_MIN = -63
CODE_MAX = 63
STEPS = 7
CLOCKS_PER_STEP = 4
LSB_UA = 0.5
HALF_UA = 0.25


def sat(code):
    """Saturate a signed code to the DAC range -63..+63."""
    return max(CODE_MIN, min(CODE_MAX, int(code)))


def sign_magnitude(code):
    """Return (dac_sign, dac_mag) for a signed code; sign 1 puts the magnitude into ina."""
    code = int(code)
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return (1, -code) if code < 0 else (0, code)


def trials(dout):
    """Run the search and return every (trial code, dout) pair in the order the RTL applies them."""
    steps = []
    offset_code = 0  # u = c + 64
    for bit in reversed(range(STEPS)):
        trial = offset_code | (1 << bit)
        high = bool(dout(trial - 64))
        steps.append((trial - 64, high))
        if high:
            offset_code = trial
    return steps, offset_code


def search(dout):
    """Final code c of a search, where dout(code) reads the comparator at a trial code with the half unit on."""
    _, offset_code = trials(dout)
    return max(CODE_MIN, offset_code - 64)


def fused_code(code, thr_code):
    """Code on the DAC and on code_out outside a search."""
    return sat(code + thr_code)


def trial_threshold_ua(code):
    """Decision threshold at a trial code with the half unit on, in uA of input current."""
    return code * LSB_UA - HALF_UA


def dark_dout(offset_ua):
    """Comparator of an ideal DAC and a dark input with the given offset."""
    return lambda code: offset_ua - trial_threshold_ua(code) > 0


def ideal_code(offset_ua):
    """Code nearest the offset in 0.5 uA steps, a tie going to the lower code, clamped to the DAC range."""
    return sat(math.ceil(offset_ua / LSB_UA - 0.5))

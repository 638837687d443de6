import math
import re
from pathlib import Path

CODE_MIN = -63
CODE_MAX = 63
STEPS = 7
CLOCKS_PER_STEP = 4
LSB_UA = 0.5
HALF_UA = 0.25
RTL = Path(__file__).resolve().parents[2] / "rtl" / "trim_ctrl.sv"


def sat(code):
    """Saturate a signed code to the DAC range -63..+63."""
    return max(CODE_MIN, min(CODE_MAX, int(code)))


def sign_magnitude(code):
    """Return (dac_sign, dac_mag) for a signed code; sign 1 puts the magnitude into ina."""
    code = int(code)
    if not CODE_MIN <= code <= CODE_MAX:
        raise ValueError(f"code {code} is outside {CODE_MIN}..{CODE_MAX}")
    return (1, -code) if code < 0 else (0, code)


def production_votes(rtl=RTL):
    """trim_ctrl's default VOTES, read from the RTL so that the model and the benches follow it."""
    found = re.findall(r"parameter\s+int\s+unsigned\s+VOTES\s*=\s*(\d+)", Path(rtl).read_text())
    if len(found) != 1:
        raise ValueError(f"{rtl}: expected one default VOTES, found {found}")
    return check_votes(int(found[0]))


def check_votes(votes):
    if isinstance(votes, bool) or not isinstance(votes, int) or votes < 1 or votes % 2 == 0:
        raise ValueError(f"votes must be an odd integer of at least 1, not {votes!r}")
    return votes


def clocks_per_step(votes=1):
    """Clocks a step holds its trial: two to settle, two for the synchroniser, one for each further vote."""
    return CLOCKS_PER_STEP + check_votes(votes) - 1


def trials(dout, votes=1):
    """Run the search and return every (trial code, decision) pair in the order the RTL applies them.

    dout is read votes times at each trial, and the bit is kept when more than half of the reads are high.
    """
    check_votes(votes)
    steps = []
    offset_code = 0  # u = c + 64
    for bit in reversed(range(STEPS)):
        trial = offset_code | (1 << bit)
        highs = sum(bool(dout(trial - 64)) for _ in range(votes))
        high = 2 * highs > votes
        steps.append((trial - 64, high))
        if high:
            offset_code = trial
    return steps, offset_code


def search(dout, votes=1):
    """Final code c of a search, where dout(code) reads the comparator at a trial code with the half unit on."""
    _, offset_code = trials(dout, votes)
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

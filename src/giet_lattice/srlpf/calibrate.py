import math
from dataclasses import dataclass

from . import timing


@dataclass
class Calibration:
    tau: float
    n_exact: float
    n: int
    code: int
    clamped: bool


def calibrate(tau, x, base=timing.BASE, clock=timing.CLOCK_S, lag=0.0):
    """On-time code for the 63.2% time tau of one stage, measured through the followers.

    lag is the followers' own delay in that time, measured at the part's corner, and is taken off
    before N is solved, so tau in the result is R C alone.
    """
    tau, x, clock, lag = float(tau), float(x), float(clock), float(lag)
    if not math.isfinite(tau) or tau <= 0.0:
        raise ValueError(f"tau must be positive and finite, got {tau}")
    if not math.isfinite(x) or x <= 0.0:
        raise ValueError(f"x must be positive and finite, got {x}")
    if not math.isfinite(clock) or clock <= 0.0:
        raise ValueError(f"clock must be positive and finite, got {clock}")
    if not math.isfinite(lag) or lag < 0.0:
        raise ValueError(f"lag must be finite and not negative, got {lag}")
    if lag >= tau:
        raise ValueError(f"lag {lag} leaves nothing of tau {tau}")

    tau -= lag
    n_exact = x * tau / clock
    # a tie goes up, never to even as round() would. Both neighbours of a tie miss
    # the cutoff by the same fraction, and half up does not depend on N's parity.
    whole = math.floor(n_exact)
    n = whole + 1 if n_exact - whole >= 0.5 else whole
    top = 2**timing.CODE_BITS - 1
    code = min(max(n - base, 0), top)
    clamped = code != n - base
    return Calibration(tau=tau, n_exact=n_exact, n=base + code, code=code, clamped=clamped)


def retarget(tau, t_cal, t_op, tc1, tc2, tnom=25.0):
    """tau measured at t_cal carried to t_op through R's temperature coefficients.

    A code holds the cutoff over only a few kelvin (R moves about 0.25 %/K), so
    a part calibrated once must be recalibrated or carried over this way when
    the die temperature is known. The MIM is taken as flat over temperature.
    """
    values = [float(v) for v in (tau, t_cal, t_op, tc1, tc2, tnom)]
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"retarget needs finite values, got {values}")
    tau, t_cal, t_op, tc1, tc2, tnom = values
    if tau <= 0.0:
        raise ValueError(f"tau must be positive, got {tau}")

    def factor(temperature):
        delta = temperature - tnom
        value = 1.0 + tc1 * delta + tc2 * delta * delta
        if value <= 0.0:
            raise ValueError(f"temperature coefficients give no resistance at {temperature} C")
        return value

    return tau * factor(t_op) / factor(t_cal)

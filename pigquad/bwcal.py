"""Bandwidth calibration: the pump code from the tuning law, in pq_ctrl's integer arithmetic.

pq_ctrl_bwcal computes exactly these steps, and this module is its reference: the model bench uses
it for the bands that the search does not choose, and the logic tests compare the RTL with it.

The counts. After the bias wait, in band 4 with the pump parked, vctrl is held at the levels of
LEVEL_ORDER, and each count is the number of half reference cycles over CAL_PERIODS fb8 periods.
The order is symmetric in time, so a linear drift of the core cancels in both the slope and the
curvature. The counts of each level are summed (M, H and L), and a sum is proportional to the
period, so

    u_h = ln(f_h / f_m) ~ 2 (M - H) / (M + H),     u_l = ln(f_l / f_m) ~ 2 (M - L) / (M + L)

(the error of that form is a twelfth of the cube of the step). In units of the step from vmid to
vcalh, vcall lies at -r, with r fixed by pq_vtoi's divider, and ln f = ln f_m + b y + c y^2 gives

    B = r^2 u_h - u_l = r (1 + r) b,     C = r u_h + u_l = r (1 + r) c,     g = C / B = c / b.

The law is kept as B and g only. The chosen band's count T over 16 fb8 periods at vmid (128 at
lock) gives the distance of its lock point from vmid in ln f, d = ln(T / 128), which a table holds
for T within OFFSET_LIMIT of 128 (band search fails past that). The slope there is

    s = b + 2 c q (1 - g q),  q = d / b,   or   S = r (1 + r) s = B + t - t^2 / (2 B),  t = 2 r (1 + r) g d,

which is within 0.05 % of the exact root sqrt(b^2 + 4 c d) for slopes of 0.05 a level step or more
that fall by a third across the tuning window (0.25 % at a slope of 0.03). The band's own slope is s times its weight, and the code sets
(28 + code) units of pump current so that Icp R Kvco / N, which the bandwidth follows, is constant:

    28 + code = K / (s w_band),

because Icp R and the levels both follow vdd, so that s w_band / (y step in volts) times Icp R is
K times a constant of pq_vtoi's divider and bias resistors. The weight is folded into a dividend
for each band, and the units are found to a half by an eight-step division of that constant.

A slope B below SLOPE_MIN (a step too small to resolve, as from a dead tuning path), a zero count,
or a code past either end clamps the code and sets bw_fail.

Every value is an integer. Divisions of magnitudes truncate, and products and shifts of signed
values round toward minus infinity, as pq_ctrl_bwcal's shift-and-add steps do.
"""

import math

LEVEL_ORDER = ("mid", "high", "low", "low", "high", "mid")
CAL_PERIODS = 256                     # fb8 periods a level
COUNT_BITS = 14                       # half reference cycles, up to 16383
BAND_COUNT_TARGET = 128               # band search's count at lock, 16 fb8 periods
OFFSET_LIMIT = 8                      # band search's tolerance on its count, T - 128

FRACTION = 15                         # u, slopes, curvature ratio and the lock-point term
ONE = 1 << FRACTION
U_LIMIT = (1 << 13) - 1               # |u| saturates here, a quarter of a unit of ln f
U_STEPS = 16
G_LIMIT = (1 << 14) - 1               # |g| saturates just below a half
CORRECTION_LIMIT = (1 << 14) - 1

# pq_vtoi's divider: vcalh is 57 um of res_high_po above vmid and vcall 71.4 um below it
LEVEL_RATIO = 71.4 / 57.0
SPAN = LEVEL_RATIO * (1.0 + LEVEL_RATIO)
RATIO_BITS = 13                       # multiplier steps for r - 1 and r^2 - 1, all fraction bits
RATIO_EXCESS = round((LEVEL_RATIO - 1.0) * (1 << RATIO_BITS))
SQUARE_EXCESS = round((LEVEL_RATIO ** 2 - 1.0) * (1 << RATIO_BITS))

# 2 r (1 + r) ln(T / 128) for T = 120 to 136, 13 fraction bits, signed
DISTANCE_BITS = 13
DISTANCE = tuple(round(2.0 * SPAN * math.log((BAND_COUNT_TARGET + offset) / BAND_COUNT_TARGET)
                       * (1 << DISTANCE_BITS)) for offset in range(-OFFSET_LIMIT, OFFSET_LIMIT + 1))

# Band weights: each band's d ln f / d vctrl at vmid over band 4's, in 14 fraction bits. Each is
# the geometric mean over the corners at which the band can lock of the ratio on the extracted core
# (model bench, bands.csv of tt, ss and ff, CI run of 5eea248).
WEIGHT_BITS = 14
BAND_WEIGHT = (14647, 15128, 15573, 16033, 16384, 16714, 17038, 17116)

CODE_BASE = 28                        # units of pump current at code 0
CODE_MAX = 63
# K centres the model bench's calibrated bandwidth between tt, ss and ff, where it reads high at ss
# and low at ff because Icp R / vdd runs 1.9 % high at ss and 1.2 % low at ff against tt.
K_TARGET = 2.3245                     # units times slope per level step at 2.55 MHz
UNIT_STEPS = 8                        # twice the units, up to 255
# Twice the units times S for each band: 2 K r (1 + r) ONE / w_band
DIVIDEND = tuple(round(2.0 * K_TARGET * SPAN * ONE * (1 << WEIGHT_BITS) / weight) for weight in BAND_WEIGHT)
UNITS_OFFSET = 2 * CODE_BASE - 1      # code = (2 units - 55) >> 1 rounds the units to nearest

SLOPE_MIN = round(0.005 * SPAN * ONE)  # 0.5 % of ln f a level step, about a sixth of the least law


def multiply(value, multiplier, steps, signed=False):
    """floor(value * multiplier / 2^steps) for a multiplier of `steps` bits, signed or not, as the
    serial shift-and-add gives it."""
    limit = 1 << steps
    if not (-limit // 2 <= multiplier < limit // 2 if signed else 0 <= multiplier < limit):
        raise ValueError(f"multiplier {multiplier} does not fit {steps} bits")
    return (value * multiplier) >> steps


def divide(numerator, divisor, steps):
    """floor(numerator / divisor) in `steps` quotient bits, or None (overflow) when the numerator's
    part above those bits is not below the divisor, as the serial restoring division gives it."""
    if numerator < 0:
        raise ValueError(f"numerator {numerator} is negative")
    if numerator >> steps >= divisor:
        return None
    return numerator // divisor


def signed_quotient(numerator, divisor, steps, limit):
    """Sign times the saturated quotient of the magnitude."""
    quotient = divide(abs(numerator) << steps, divisor, steps)
    quotient = limit if quotient is None else min(quotient, limit)
    return -quotient if numerator < 0 else quotient


class Law:
    """The three-level law of band 4 from the counts in LEVEL_ORDER, as B and g."""

    def __init__(self, *counts):
        if len(counts) != len(LEVEL_ORDER):
            raise ValueError(f"{len(counts)} counts, {len(LEVEL_ORDER)} expected")
        for count in counts:
            if not 0 < count < (1 << COUNT_BITS):
                raise ValueError(f"count {count} outside 1 to {(1 << COUNT_BITS) - 1}")
        sums = {level: 0 for level in LEVEL_ORDER}
        for level, count in zip(LEVEL_ORDER, counts):
            sums[level] += count
        mid, high, low = sums["mid"], sums["high"], sums["low"]
        self.u_high = signed_quotient(mid - high, mid + high, U_STEPS, U_LIMIT)
        self.u_low = signed_quotient(mid - low, mid + low, U_STEPS, U_LIMIT)
        self.slope = multiply(self.u_high, SQUARE_EXCESS, RATIO_BITS) + self.u_high - self.u_low
        self.fail = self.slope < SLOPE_MIN
        self.curve = multiply(self.u_high, RATIO_EXCESS, RATIO_BITS) + self.u_high + self.u_low
        self.ratio = 0 if self.fail else signed_quotient(self.curve, self.slope, FRACTION, G_LIMIT)

    @property
    def b(self):
        """Slope at vmid in ln f per level step."""
        return self.slope / (SPAN * ONE)

    @property
    def c(self):
        """Curvature in ln f per level step squared."""
        return self.curve / (SPAN * ONE)


def offset(band_count):
    """The band count's offset from 128, clamped to band search's window."""
    return max(-OFFSET_LIMIT, min(OFFSET_LIMIT, band_count - BAND_COUNT_TARGET))


def code_steps(law, band_count, band):
    """The values of pq_ctrl_bwcal's code step by name, and (code, bw_fail)."""
    if law.fail:
        return {}, (CODE_MAX, True)
    distance = DISTANCE[offset(band_count) + OFFSET_LIMIT]
    term = multiply(law.ratio, distance, DISTANCE_BITS, signed=True)
    square = term * term
    correction = divide(square, 2 * law.slope, 16)
    correction = CORRECTION_LIMIT if correction is None else min(correction, CORRECTION_LIMIT)
    slope = law.slope + term - correction
    twice_units = divide(DIVIDEND[band], slope, UNIT_STEPS)
    steps = {"term": term, "square": square, "correction": correction, "lock_slope": slope,
             "twice_units": twice_units}
    if twice_units is None:
        return steps, (CODE_MAX, True)
    excess = twice_units - UNITS_OFFSET
    if excess < 0:
        return steps, (0, True)
    if excess >> 1 > CODE_MAX:
        return steps, (CODE_MAX, True)
    return steps, (excess >> 1, False)


def lock_slope(law, band_count, band):
    """The band's slope at its lock point in ln f per level step, times ONE (0 for a failed law)."""
    steps, _ = code_steps(law, band_count, band)
    if not steps:
        return 0
    return round(steps["lock_slope"] * BAND_WEIGHT[band] / (SPAN * (1 << WEIGHT_BITS)))


def pump_code(law, band_count, band):
    """(code, bw_fail) for the band chosen by the search and its count there."""
    return code_steps(law, band_count, band)[1]


def level_counts(f_mid, f_high, f_low, n, f_ref=50e6, periods=CAL_PERIODS):
    """The counts of an oscillator at vmid, vcalh and vcall in LEVEL_ORDER, without edge jitter or
    phase: half reference cycles over `periods` fb8 periods, truncated."""
    frequencies = {"mid": f_mid, "high": f_high, "low": f_low}
    return [int(2 * periods * 8 * n * f_ref / frequencies[level]) for level in LEVEL_ORDER]


def band_count(f_mid, n, f_ref=50e6):
    """Band search's count of a band at vmid: reference cycles over 16 fb8 periods, rounded."""
    return int(round(BAND_COUNT_TARGET * n * f_ref / f_mid))

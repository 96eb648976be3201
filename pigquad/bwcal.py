"""Bandwidth calibration: the pump code from the tuning law, in pq_ctrl's integer arithmetic.

pq_ctrl_bwcal computes exactly these steps, and this module is its reference: the model bench uses
it for the bands that the search does not choose, and the logic tests compare the RTL with it.

The counts. After the bias wait, in band 4 with the pump parked, vctrl is held at vmid, vcalh,
vcall and vmid again, and each count is the number of half reference cycles over CAL_PERIODS fb8
periods. A count is proportional to the period, so with M = A0 + A1 (twice the vmid count)

    u_h = ln(f_h / f_m) ~ 2 (M - 2 H) / (M + 2 H),     u_l = ln(f_l / f_m) ~ 2 (M - 2 L) / (M + 2 L)

(the error of that form is a twelfth of the cube of the step). In units of the step from vmid to
vcalh, vcall lies at -r, with r fixed by pq_vtoi's divider, and ln f = ln f_m + b y + c y^2:

    c = (u_h + u_l / r) / (1 + r),     b = u_h - c.

The chosen band's count T over 16 fb8 periods at vmid (128 at lock) gives the distance of its lock
point from vmid in ln f, d = ln(T / 128) ~ 2 (T - 128) / (T + 128). The lock point is y = q (1 - g q)
with q = d / b and g = c / b (two terms of the root of b y + c y^2 = d), and the slope there is
s = b + 2 c y. Band search only succeeds with T within 8 of 128, so before the search the law is
evaluated at T = 120, 128 and 136, and after it s is the quadratic through those three, which
leaves only a few short steps between the search and the pump (the quadratic is within 0.2 % of
the direct form over that range). The band's own slope is s times its weight, and the code sets
(28 + code) units of pump current so that Icp R Kvco / N, which the bandwidth follows, is constant:

    28 + code = K / (s w_band),

because Icp R and the levels both follow vdd, so that s w_band / (y step in volts) times Icp R
is K times a constant of pq_vtoi's divider and bias resistors.

A slope below SLOPE_MIN (a step too small to resolve, as from a dead tuning path) or a code past
either end clamps the code and sets bw_fail.

Every quantity is a signed integer with FRACTION fraction bits. Divisions truncate toward zero and
shifts of signed values round toward minus infinity, as SystemVerilog's / and >>> do.
"""

FRACTION = 16
ONE = 1 << FRACTION
WIDTH = 20                            # datapath operands, signed
LIMIT = (1 << (WIDTH - 1)) - 1

CAL_PERIODS = 256                     # fb8 periods a level
COUNT_BITS = 14                       # half reference cycles, up to 16383
BAND_COUNT_TARGET = 128               # band search's count at lock, 16 fb8 periods

# pq_vtoi's divider: vcalh is 57 um of res_high_po above vmid and vcall 71.4 um below it
LEVEL_RATIO = 71.4 / 57.0
RATIO_INV = round(ONE / LEVEL_RATIO)
SPAN_INV = round(ONE / (1.0 + LEVEL_RATIO))

# Band weights: each band's d ln f / d vctrl at vmid over band 4's, in 14 fraction bits. Each is
# the geometric mean over the corners at which the band can lock of the ratio on the extracted core
# (model bench, bands.csv of tt, ss and ff, CI run of 5eea248).
WEIGHT_BITS = 14
BAND_WEIGHT = (14647, 15128, 15573, 16033, 16384, 16714, 17038, 17116)

CODE_BASE = 28                        # units of pump current at code 0
CODE_MAX = 63
# K centres the model bench's calibrated bandwidth between tt, ss and ff, where it reads high at ss
# and low at ff because Icp R / vdd runs 1.9 % high at ss and 1.2 % low at ff against tt.
K_TARGET = round(2.3245 * ONE)        # units times slope per level step at 2.55 MHz
SLOPE_MIN = round(0.005 * ONE)        # 0.5 % of ln f a level step, about a sixth of the least law
G_LIMIT = ONE                         # |c / b| saturates here
OFFSET_LIMIT = 8                      # band search's tolerance on its count, T - 128
SPAN_SHIFT = 7                        # 2 OFFSET_LIMIT^2 = 2^7, the quadratic's common denominator
Q_LIMIT = 4 * ONE                     # |d / b| saturates here, four level steps, past the window


def divide(numerator, denominator):
    """Signed division that truncates toward zero."""
    if denominator == 0:
        raise ZeroDivisionError("divide by zero")
    quotient = abs(numerator) // abs(denominator)
    return -quotient if (numerator < 0) != (denominator < 0) else quotient


def saturate(value, limit=LIMIT):
    return max(-limit, min(limit, value))


class Law:
    """The three-level law of band 4 from the four counts, in units of the vcalh step, and its slope
    at the lock points of counts 120, 128 and 136."""

    def __init__(self, mid_first, high, low, mid_last):
        for count in (mid_first, high, low, mid_last):
            if not 0 < count < (1 << COUNT_BITS):
                raise ValueError(f"count {count} outside 1 to {(1 << COUNT_BITS) - 1}")
        mid = mid_first + mid_last
        self.u_high = saturate(divide((mid - 2 * high) << (FRACTION + 1), mid + 2 * high))
        self.u_low = saturate(divide((mid - 2 * low) << (FRACTION + 1), mid + 2 * low))
        self.c = saturate(((self.u_high + ((self.u_low * RATIO_INV) >> FRACTION)) * SPAN_INV) >> FRACTION)
        self.b = saturate(self.u_high - self.c)
        self.fail = self.b < SLOPE_MIN
        self.g = 0 if self.fail else saturate(divide(self.c << FRACTION, self.b), G_LIMIT)
        if self.fail:
            self.s_mid = self.s_first = self.s_second = 0
        else:
            below, self.s_mid, above = (self.slope_at(BAND_COUNT_TARGET + offset)
                                        for offset in (-OFFSET_LIMIT, 0, OFFSET_LIMIT))
            self.s_first = saturate(above - below)
            self.s_second = saturate(above + below - 2 * self.s_mid)

    def slope_at(self, band_count):
        """The law's slope at the lock point of a band-search count, without the band's weight."""
        d = saturate(divide((band_count - BAND_COUNT_TARGET) << (FRACTION + 1), band_count + BAND_COUNT_TARGET))
        q = saturate(divide(d << FRACTION, self.b), Q_LIMIT)
        y = saturate(q - ((((self.g * q) >> FRACTION) * q) >> FRACTION))
        return saturate(self.b + ((self.c * y) >> (FRACTION - 1)))


def lock_slope(law, band_count, band):
    """s w_band at the band's lock point, from the quadratic through the three stored slopes.

    The count's offset from 128 saturates at OFFSET_LIMIT, past which band search fails."""
    offset = max(-OFFSET_LIMIT, min(OFFSET_LIMIT, band_count - BAND_COUNT_TARGET))
    s = (2 * OFFSET_LIMIT * OFFSET_LIMIT * law.s_mid + OFFSET_LIMIT * offset * law.s_first
         + offset * offset * law.s_second) >> SPAN_SHIFT
    return (s * BAND_WEIGHT[band]) >> WEIGHT_BITS


def pump_code(law, band_count, band):
    """(code, bw_fail) for the band chosen by the search and its count there."""
    if law.fail:
        return CODE_MAX, True
    slope = lock_slope(law, band_count, band)
    if slope < SLOPE_MIN:
        return CODE_MAX, True
    units = divide(2 * K_TARGET + slope, 2 * slope)
    code = units - CODE_BASE
    if code < 0:
        return 0, True
    if code > CODE_MAX:
        return CODE_MAX, True
    return code, False


def level_counts(f_mid, f_high, f_low, n, f_ref=50e6, periods=CAL_PERIODS):
    """The four counts of an oscillator at vmid, vcalh and vcall without edge jitter or phase: half
    reference cycles over `periods` fb8 periods, truncated."""
    return [int(2 * periods * 8 * n * f_ref / f) for f in (f_mid, f_high, f_low, f_mid)]


def band_count(f_mid, n, f_ref=50e6):
    """Band search's count of a band at vmid: reference cycles over 16 fb8 periods, rounded."""
    return int(round(BAND_COUNT_TARGET * n * f_ref / f_mid))

"""The bandwidth calibration's reference arithmetic, and pq_ctrl_bwcal in Icarus against it."""

import math
import random
import re
import shutil
import subprocess

import pytest

from pigquad import bwcal
from pigquad.spice import ROOT

ONE = bwcal.ONE
RATIO = bwcal.LEVEL_RATIO
N_VALUES = range(10, 17)
UNITS_RANGE = 128


def law_counts(f_mid, slope, curve, n, drift=0.0):
    """Counts of ln f = ln f_mid + slope y + curve y^2 with y = 1 at vcalh and -r at vcall."""
    counts = bwcal.level_counts(f_mid, f_mid * math.exp(slope + curve),
                                f_mid * math.exp(-slope * RATIO + curve * RATIO ** 2), n)
    counts[3] = int(counts[3] * (1.0 + drift))
    return counts


def band_count(f_band, n):
    """The band search's count over 16 fb8 periods, half cycles left out as the RTL does."""
    return min(511, max(1, int(16 * 8 * n * 50e6 / f_band)))


def slope_steps(law, band_count):
    """q, g q, y and s at the lock point of a band count, step by step as slope_at takes them."""
    d = bwcal.saturate(bwcal.divide((band_count - bwcal.BAND_COUNT_TARGET) << (bwcal.FRACTION + 1),
                                    band_count + bwcal.BAND_COUNT_TARGET))
    q = bwcal.saturate(bwcal.divide(d << bwcal.FRACTION, law.b), bwcal.Q_LIMIT)
    square = (law.g * q) >> bwcal.FRACTION
    y = bwcal.saturate(q - ((square * q) >> bwcal.FRACTION))
    s = bwcal.saturate(law.b + ((law.c * y) >> (bwcal.FRACTION - 1)))
    assert s == law.slope_at(band_count)
    return q, square, y, s


def code_steps(law, count, band):
    """The bend, the slope at the offset, the weighted slope, the dividend and the units less 28."""
    offset = max(-bwcal.OFFSET_LIMIT, min(bwcal.OFFSET_LIMIT, count - bwcal.BAND_COUNT_TARGET))
    bend = bwcal.OFFSET_LIMIT * law.s_first + offset * law.s_second
    s = (2 * bwcal.OFFSET_LIMIT ** 2 * law.s_mid + offset * bend) >> bwcal.SPAN_SHIFT
    slope = (s * bwcal.BAND_WEIGHT[band]) >> bwcal.WEIGHT_BITS
    assert slope == bwcal.lock_slope(law, count, band)
    if slope < bwcal.SLOPE_MIN:
        return [bend, s, slope]
    dividend = 2 * bwcal.K_TARGET + slope
    return [bend, s, slope, dividend, units_stored(bwcal.divide(dividend, 2 * slope) - bwcal.CODE_BASE)]


def units_stored(value):
    """The RTL's quotient is exact below 128 units and only known to be at least 128 above, where the code clamps."""
    return min(value, UNITS_RANGE - bwcal.CODE_BASE)


# Reference unit tests

def test_quadratic_law_recovers_slope_and_curvature():
    # Ideal counts truncate to a half cycle in about 5000, so b and c come back within 2e-3
    for n in (10, 13, 16):
        for slope, curve in ((0.055, -0.004), (0.07, 0.0), (0.045, -0.008)):
            law = bwcal.Law(*law_counts(650e6, slope, curve, n))
            print(f"n {n} b {law.b / ONE:.5f} (set {slope}) c {law.c / ONE:.5f} (set {curve})")
            assert law.b / ONE == pytest.approx(slope, abs=2e-3)
            assert law.c / ONE == pytest.approx(curve, abs=2e-3)
            assert not law.fail


def test_code_falls_as_slope_rises():
    codes = []
    for slope in (0.035, 0.045, 0.055, 0.065, 0.075):
        law = bwcal.Law(*law_counts(650e6, slope, -0.004, 13))
        code, fail = bwcal.pump_code(law, 128, 4)
        assert not fail
        codes.append(code)
    print("codes", codes)
    assert all(later < earlier for earlier, later in zip(codes, codes[1:]))


def test_flat_and_negative_laws_fail():
    for counts in ([4000, 4000, 4000, 4000], law_counts(650e6, -0.05, 0.0, 13)):
        law = bwcal.Law(*counts)
        assert law.fail
        assert bwcal.pump_code(law, 128, 4) == (bwcal.CODE_MAX, True)


@pytest.mark.parametrize("counts", [
    [0, 4000, 4000, 4000],
    [4000, 4000, 4000, 1 << bwcal.COUNT_BITS],
    [4000, -3, 4000, 4000],
])
def test_garbled_counts_raise(counts):
    with pytest.raises(ValueError):
        bwcal.Law(*counts)


def test_divide_truncates_toward_zero():
    assert bwcal.divide(7, 2) == 3
    assert bwcal.divide(-7, 2) == -3
    assert bwcal.divide(7, -2) == -3
    with pytest.raises(ZeroDivisionError):
        bwcal.divide(1, 0)


# Vectors for the RTL

def edge_vectors():
    vectors = []
    law = law_counts(650e6, 0.055, -0.004, 13)

    # Every band at and around its lock count
    for band in range(8):
        for count in (118, 128, 139):
            vectors.append(law + [band, count])

    # Offsets across band search's window and past it, where the offset saturates
    for count in (119, 120, 121, 124, 127, 129, 132, 135, 136, 137, 140):
        vectors.append(law + [4, count])

    # Band counts at the ends
    for count in (0, 1, 2, 64, 255, 300, 511):
        vectors.append(law + [4, count])

    # Flat law, negative slope, a law that only just passes, and a zero count
    vectors.append([4000, 4000, 4000, 4000, 4, 128])
    vectors.append(law_counts(650e6, -0.05, 0.0, 13) + [4, 128])
    vectors.append(law_counts(650e6, 0.0052, 0.0, 16) + [4, 128])
    vectors.append(law_counts(650e6, 0.0045, 0.0, 16) + [4, 128])
    vectors.append([0, 4000, 4000, 4000, 4, 128])
    vectors.append([4000, 4000, 0, 4000, 4, 128])
    vectors.append([4000, 4000, 4000, 0, 4, 128])

    # Steep laws clamp the code at 0, shallow ones at 63
    for slope in (0.09, 0.12, 0.2):
        vectors.append(law_counts(650e6, slope, -0.004, 13) + [7, 128])
    for slope in (0.012, 0.02, 0.025):
        vectors.append(law_counts(650e6, slope, 0.0, 13) + [0, 128])

    # Strong curvature and counts at the ends of 14 bits, so g, q, y and the slopes saturate
    for counts in ([16383, 1, 16383, 16383], [16383, 1, 16383, 1], [1, 16383, 1, 1], [8000, 2000, 16383, 8000],
                   [8000, 3900, 9000, 8000], [8000, 3000, 16383, 8000], [5000, 4000, 5200, 5000],
                   [2, 1, 16383, 2], [16383, 8000, 16383, 16383], [1, 1, 2, 1], [1, 2, 100, 1],
                   [1000, 1000, 2000, 1000], [4000, 3990, 4000, 4000], [4000, 3980, 4100, 4000],
                   [4000, 3985, 3990, 4000], [1, 3, 10, 1]):
        for count in (1, 120, 128, 136, 511):
            vectors.append(counts + [3, count])
    return vectors


def random_vectors(seed=7, total=300):
    chooser = random.Random(seed)
    vectors = []
    for _ in range(total):
        n = chooser.choice(N_VALUES)
        f_mid = chooser.uniform(560e6, 760e6)
        slope = chooser.uniform(0.035, 0.09)
        curve = chooser.uniform(-0.012, 0.004)
        drift = chooser.uniform(-0.006, 0.006)
        counts = law_counts(f_mid, slope, curve, n, drift)
        band = chooser.randrange(8)
        f_band = n * 50e6 * chooser.uniform(0.92, 1.08)
        vectors.append(counts + [band, band_count(f_band, n)])
    return vectors


def reference(vector):
    """The law, the code, and every value pq_ctrl_bwcal stores on the way as (step, side, value)."""
    try:
        law = bwcal.Law(*vector[:4])
    except ValueError:
        return None, (bwcal.CODE_MAX, True), [], []
    count, band = vector[5], vector[4]
    code = bwcal.pump_code(law, count, band)
    mix = law.u_high + ((law.u_low * bwcal.RATIO_INV) >> bwcal.FRACTION)
    law_stores = [(1, 0, law.u_high), (2, 0, law.u_low), (3, 0, mix), (4, 0, law.c), (5, 0, law.b)]
    if law.fail:
        return law, code, law_stores, []
    law_stores.append((6, 0, law.g))
    sides = []
    for side, target in enumerate((bwcal.BAND_COUNT_TARGET - bwcal.OFFSET_LIMIT,
                                   bwcal.BAND_COUNT_TARGET + bwcal.OFFSET_LIMIT)):
        steps = slope_steps(law, target)
        law_stores += [(7 + number, side, value) for number, value in enumerate(steps)]
        sides.append(steps[-1])
    law_stores += [(11, 1, sides[0] + sides[1]), (12, 1, law.s_first), (13, 1, law.s_second)]
    code_stores = [(14 + number, 0, value) for number, value in enumerate(code_steps(law, count, band))]
    return law, code, law_stores, code_stores


def test_edge_vectors_reach_every_clamp():
    seen = set()
    for vector in edge_vectors():
        law, (code, fail), law_stores, code_stores = reference(vector)
        if law is None:
            seen.add("garbled")
            continue
        if law.fail:
            seen.add("negative" if law.b < 0 else "law_fail")
            continue
        offset = vector[5] - bwcal.BAND_COUNT_TARGET
        stored = {(step, side): value for step, side, value in law_stores + code_stores}
        seen.update(name for name, hit in (
            ("g", abs(law.g) == bwcal.G_LIMIT),
            ("q", any(abs(stored[7, side]) == bwcal.Q_LIMIT for side in (0, 1))),
            ("y", any(abs(stored[9, side]) == bwcal.LIMIT for side in (0, 1))),
            ("s", any(abs(stored[10, side]) == bwcal.LIMIT for side in (0, 1))),
            ("s_first", abs(law.s_first) == bwcal.LIMIT), ("s_second", abs(law.s_second) == bwcal.LIMIT),
            ("offset_low", offset < -bwcal.OFFSET_LIMIT), ("offset_high", offset > bwcal.OFFSET_LIMIT),
            ("slope_min", stored[16, 0] < bwcal.SLOPE_MIN), ("code_0", fail and code == 0),
            ("code_63", fail and code == bwcal.CODE_MAX and stored[16, 0] >= bwcal.SLOPE_MIN)) if hit)
    print("clamps reached:", sorted(seen))
    # s_first does not reach its limit from any counts, since the two slopes it spans stay apart by less
    assert seen >= {"garbled", "negative", "law_fail", "g", "q", "y", "s", "s_second", "offset_low",
                    "offset_high", "slope_min", "code_0", "code_63"}


def test_rtl_constants_follow_reference():
    source = (ROOT / "rtl" / "pq_ctrl_bwcal.sv").read_text()
    constants = {name: int(sign + value) for name, sign, value in
                 re.findall(r"localparam logic (?:signed )?\[\d+:0\]\s+(\w+)\s*=\s*(-?)\d+'s?d(\d+);", source)}
    expected = {
        "LIMIT": bwcal.LIMIT, "G_LIMIT": bwcal.G_LIMIT, "Q_LIMIT": bwcal.Q_LIMIT, "SLOPE_MIN": bwcal.SLOPE_MIN,
        "K_TWICE": 2 * bwcal.K_TARGET, "RATIO_INV": bwcal.RATIO_INV, "SPAN_INV": bwcal.SPAN_INV,
        "D_BELOW": band_distance(-bwcal.OFFSET_LIMIT), "D_ABOVE": band_distance(bwcal.OFFSET_LIMIT),
        "CODE_BASE": bwcal.CODE_BASE, "CODE_MAX": bwcal.CODE_MAX,
    }
    print("constants", constants)
    assert constants == expected
    weights = [int(value) for value in re.findall(r"3'd\d:\s+band_weight = 16'sd(\d+);|default: band_weight = 16'sd(\d+);",
                                                  source) for value in value if value]
    assert weights == list(bwcal.BAND_WEIGHT)


def band_distance(offset):
    count = bwcal.BAND_COUNT_TARGET + offset
    return bwcal.divide(offset << (bwcal.FRACTION + 1), count + bwcal.BAND_COUNT_TARGET)


# RTL against the reference

@pytest.fixture(scope="module")
def rtl_lines(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("bwcal")
    vectors = edge_vectors() + random_vectors()
    path = folder / "vectors.txt"
    path.write_text("".join(" ".join(str(value) for value in vector) + "\n" for vector in vectors))
    image = folder / "bwcal_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "bwcal_test", "-o", str(image), str(ROOT / "rtl" / "pq_ctrl_bwcal.sv"),
                    str(ROOT / "tests" / "logic" / "bwcal_test.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={path}"], check=True, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    print("\n".join(line for line in lines if not line.startswith(("law ", "code ", "store "))))
    return vectors, lines


def test_rtl_matches_reference(rtl_lines):
    vectors, lines = rtl_lines
    assert f"vectors = {len(vectors)}" in lines
    assert "stray_starts = 0" in lines
    assert "bwcal_test: after reset law_fail 1 code 32 busy 0" in lines
    laws, codes, stores = {}, {}, {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("law", "code", "store"):
            values = [int(field) for field in fields[1:]]
            if fields[0] == "law":
                laws[values[0]] = values[1:]
            elif fields[0] == "code":
                codes[values[0]] = values[1:]
            else:
                step, side, value = values[1:]
                stores.setdefault(values[0], []).append((step, side, units_stored(value) if step == 18 else value))
    assert len(laws) == len(codes) == len(vectors)

    mismatches = []
    law_cycles = []
    code_cycles = []
    for index, vector in enumerate(vectors):
        law, (code, fail), law_stores, code_stores = reference(vector)
        law_fail, s_mid, s_first, s_second, law_taken, law_done = laws[index]
        rtl_code, rtl_fail, code_taken, code_done = codes[index]
        if not (law_done and code_done):
            mismatches.append((index, "no done"))
            continue
        if law is None:
            if law_fail != 1:
                mismatches.append((index, "garbled law passed"))
        else:
            law_cycles.append(law_taken)
            expected = [int(law.fail), law.s_mid, law.s_first, law.s_second]
            if [law_fail, s_mid, s_first, s_second] != expected:
                mismatches.append((index, "law", [law_fail, s_mid, s_first, s_second], expected))
        if code_stores:
            code_cycles.append(code_taken)
        if stores.get(index, []) != law_stores + code_stores:
            mismatches.append((index, "stores", stores.get(index, []), law_stores + code_stores))
        if [rtl_code, rtl_fail] != [code, int(fail)]:
            mismatches.append((index, "code", [rtl_code, rtl_fail], [code, int(fail)]))
    print(f"{len(vectors)} vectors, law {min(law_cycles)} to {max(law_cycles)} cycles, "
          f"code {min(code_cycles)} to {max(code_cycles)} cycles")
    assert not mismatches, mismatches[:5]


# Calibration counter

@pytest.fixture(scope="module")
def counter_lines(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path_factory.mktemp("calcount") / "calcount_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "calcount_test", "-o", str(image),
                    str(ROOT / "rtl" / "pq_ctrl_calcount.sv"), str(ROOT / "tests" / "logic" / "calcount_test.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return result.stdout.splitlines()


def test_counter_resolves_half_cycles(counter_lines):
    errors = []
    for line in counter_lines:
        if line.startswith("count "):
            period, phase, value, taken = (float(field) for field in line.split()[1:])
            errors.append(value - 2 * bwcal.CAL_PERIODS * period / 20.0)
    print(f"{len(errors)} counts, error {min(errors):+.2f} to {max(errors):+.2f} half cycles")
    assert len(errors) == 60
    assert all(abs(error) < 1.0 for error in errors)


def test_counter_time_out_reads_zero(counter_lines):
    stopped = [line.split() for line in counter_lines if line.startswith("stopped ")]
    assert len(stopped) == 1
    value, taken = int(stopped[0][1]), int(stopped[0][2])
    assert value == 0
    assert 8191 <= taken <= 8195

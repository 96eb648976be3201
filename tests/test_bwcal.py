"""The bandwidth calibration's reference arithmetic, and pq_ctrl_bwcal and pq_ctrl_count in Icarus."""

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


def law_counts(f_mid, slope, curve, n, first_bias=0.0):
    """Counts of ln f = ln f_mid + slope y + curve y^2 with y = 1 at vcalh and -r at vcall, the
    first one read first_bias fast (a core still settling counts fewer half cycles)."""
    counts = bwcal.level_counts(f_mid, f_mid * math.exp(slope + curve),
                                f_mid * math.exp(-slope * RATIO + curve * RATIO ** 2), n)
    counts[0] = int(counts[0] / (1.0 + first_bias))
    return counts


def band_count(f_band, n):
    """The band search's count over 16 fb8 periods, half cycles left out as the RTL does."""
    return min(511, max(1, int(16 * 8 * n * 50e6 / f_band)))


def exact_slope(slope, curve, count, band):
    """The band's slope at the lock point of its count on the exact law, weighted as the code is."""
    distance = math.log(count / bwcal.BAND_COUNT_TARGET)
    return bwcal.BAND_WEIGHT[band] / (1 << bwcal.WEIGHT_BITS) * math.sqrt(slope ** 2 + 4 * curve * distance)


# Reference unit tests

def test_level_counts_follow_the_order():
    counts = bwcal.level_counts(650e6, 700e6, 600e6, 13)
    print("counts", counts)
    assert len(counts) == len(bwcal.LEVEL_ORDER) == 6
    assert bwcal.LEVEL_ORDER == ("mid", "high", "low", "low", "high", "mid")
    assert counts == [4096, 3803, 4437, 4437, 3803, 4096]


def test_quadratic_law_recovers_slope_and_curvature():
    # Ideal counts truncate to a half cycle in about 5000, so b and c come back within 2e-4
    for n in (10, 13, 16):
        for slope, curve in ((0.055, -0.004), (0.07, 0.0), (0.035, -0.001)):
            law = bwcal.Law(*law_counts(650e6, slope, curve, n))
            print(f"n {n} b {law.b:.5f} (set {slope}) c {law.c:.5f} (set {curve})")
            assert law.b == pytest.approx(slope, abs=2e-4)
            assert law.c == pytest.approx(curve, abs=2e-4)
            assert not law.fail


def test_multiply_and_divide_round_as_the_shift_and_add_steps():
    assert bwcal.multiply(-7, 3, 2) == -6
    assert bwcal.multiply(7, 3, 2) == 5
    assert bwcal.multiply(5, -3, 3, signed=True) == -2
    with pytest.raises(ValueError):
        bwcal.multiply(5, -3, 2, signed=True)
    with pytest.raises(ValueError):
        bwcal.multiply(5, 4, 2)
    assert bwcal.divide(7 << 4, 8, 4) == 14
    assert bwcal.divide(8 << 4, 8, 4) is None
    assert bwcal.divide(100, -3, 4) is None
    with pytest.raises(ValueError):
        bwcal.divide(-1, 8, 4)


def test_code_falls_as_slope_rises():
    codes = []
    for slope in (0.03, 0.035, 0.045, 0.055, 0.065, 0.075):
        law = bwcal.Law(*law_counts(650e6, slope, -0.001, 13))
        code, fail = bwcal.pump_code(law, 128, 4)
        assert not fail
        codes.append(code)
    print("codes", codes)
    assert all(later < earlier for earlier, later in zip(codes, codes[1:]))


def test_code_meets_the_constant():
    # 28 + code = K / (s w) within half a unit, in a band of low and of high weight
    for band in (0, 4, 7):
        for slope in (0.03, 0.04, 0.06):
            law = bwcal.Law(*law_counts(650e6, slope, 0.0, 16))
            code, fail = bwcal.pump_code(law, 128, band)
            units = bwcal.K_TARGET / (slope * bwcal.BAND_WEIGHT[band] / (1 << bwcal.WEIGHT_BITS))
            print(f"band {band} slope {slope} code {code} units {units:.2f}")
            assert not fail
            assert abs(bwcal.CODE_BASE + code - units) <= 0.55


def test_lock_slope_follows_the_count_and_the_band():
    law = bwcal.Law(*law_counts(650e6, 0.05, -0.002, 13))
    below, above = bwcal.lock_slope(law, 120, 4), bwcal.lock_slope(law, 136, 4)
    print("lock slopes", below, above, bwcal.lock_slope(law, 128, 0), bwcal.lock_slope(law, 128, 7))
    # A slower band (count above 128) locks higher up the falling law
    assert below / ONE == pytest.approx(exact_slope(0.05, -0.002, 120, 4), rel=5e-3)
    assert above / ONE == pytest.approx(exact_slope(0.05, -0.002, 136, 4), rel=5e-3)
    assert bwcal.lock_slope(law, 128, 0) < bwcal.lock_slope(law, 128, 4) < bwcal.lock_slope(law, 128, 7)


def test_flat_and_negative_laws_fail():
    for counts in ([4000] * 6, law_counts(650e6, -0.05, 0.0, 13)):
        law = bwcal.Law(*counts)
        assert law.fail
        assert bwcal.pump_code(law, 128, 4) == (bwcal.CODE_MAX, True)
        assert bwcal.lock_slope(law, 128, 4) == 0


def test_steep_and_shallow_laws_clamp():
    assert bwcal.pump_code(bwcal.Law(*law_counts(650e6, 0.12, 0.0, 13)), 128, 7) == (0, True)
    assert bwcal.pump_code(bwcal.Law(*law_counts(650e6, 0.015, 0.0, 13)), 128, 0) == (bwcal.CODE_MAX, True)


@pytest.mark.parametrize("counts", [
    [0, 4000, 4000, 4000, 4000, 4000],
    [4000, 4000, 4000, 4000, 4000, 1 << bwcal.COUNT_BITS],
    [4000, -3, 4000, 4000, 4000, 4000],
    [4000, 4000, 4000, 4000],
])
def test_garbled_counts_raise(counts):
    with pytest.raises(ValueError):
        bwcal.Law(*counts)


def realistic_laws(seed, total):
    """Laws as the plan gives them: slopes 0.05 to 0.08 of ln f a level step, falling up to 20 %
    across the tuning window (plus and minus 2.25 level steps), N 10 to 16, every band, band
    counts within 8 of 128."""
    chooser = random.Random(seed)
    for _ in range(total):
        slope = chooser.uniform(0.05, 0.08)
        curve = -chooser.uniform(0.0, 0.20) * slope / 9.0
        yield (chooser.uniform(500e6, 820e6), slope, curve, chooser.choice(N_VALUES), chooser.randrange(8),
               bwcal.BAND_COUNT_TARGET + chooser.randint(-bwcal.OFFSET_LIMIT, bwcal.OFFSET_LIMIT))


def float_slope(counts, count, band):
    """The slope that the same counts give in exact floating-point math."""
    sums = {level: 0 for level in bwcal.LEVEL_ORDER}
    for level, value in zip(bwcal.LEVEL_ORDER, counts):
        sums[level] += value
    u_high, u_low = math.log(sums["mid"] / sums["high"]), math.log(sums["mid"] / sums["low"])
    curve = (u_high + u_low / RATIO) / (1 + RATIO)
    return exact_slope(u_high - curve, curve, count, band)


def test_integer_slope_against_exact_math():
    # The arithmetic's own error, against exact math on the same counts, and the whole error
    # against the exact law, which adds the counts' truncation to a half cycle
    arithmetic, whole = [], []
    for f_mid, slope, curve, n, band, count in realistic_laws(11, 4000):
        counts = law_counts(f_mid, slope, curve, n)
        found = bwcal.lock_slope(bwcal.Law(*counts), count, band) / ONE
        arithmetic.append(found / float_slope(counts, count, band) - 1.0)
        whole.append(found / exact_slope(slope, curve, count, band) - 1.0)
    print(f"arithmetic {100 * min(arithmetic):+.3f} to {100 * max(arithmetic):+.3f} %, "
          f"with the counts' truncation {100 * min(whole):+.3f} to {100 * max(whole):+.3f} %")
    assert max(abs(error) for error in arithmetic) < 0.0025
    assert max(abs(error) for error in whole) < 0.015


def test_symmetric_order_cancels_a_linear_drift():
    # A core drifting 0.1 % a count leaves the slope as it was
    law = law_counts(650e6, 0.055, -0.001, 13)
    drifted = [int(count / (1.0 + 0.001 * index)) for index, count in enumerate(law)]
    steady = bwcal.lock_slope(bwcal.Law(*law), 136, 4)
    moved = bwcal.lock_slope(bwcal.Law(*drifted), 136, 4)
    print("slope steady", steady, "drifting", moved)
    assert moved == pytest.approx(steady, rel=2e-3)


# Vectors for the RTL: six counts, band, band count

def edge_vectors():
    vectors = []
    law = law_counts(650e6, 0.055, -0.001, 13)

    # Every band at and around its lock count
    for band in range(8):
        for count in (118, 120, 128, 136, 139):
            vectors.append(law + [band, count])

    # Offsets across band search's window and past it, where the offset saturates
    for count in range(119, 138):
        vectors.append(law + [4, count])

    # Band counts at the ends
    for count in (0, 1, 2, 64, 255, 300, 511):
        vectors.append(law + [4, count])

    # A first count that the core's start-up residue biases 0.2 to 0.36 % fast
    for bias in (0.002, 0.0028, 0.0036):
        for n in (10, 16):
            for count in (120, 128, 136):
                vectors.append(law_counts(640e6, 0.05, -0.0015, n, bias) + [2, count])

    # Flat law, negative slope, a law that only just passes or fails, and zero counts
    vectors.append([4000] * 6 + [4, 128])
    vectors.append(law_counts(650e6, -0.05, 0.0, 13) + [4, 128])
    vectors.append(law_counts(650e6, 0.0053, 0.0, 16) + [4, 128])
    vectors.append(law_counts(650e6, 0.0049, 0.0, 16) + [4, 128])
    for where in range(6):
        counts = list(law)
        counts[where] = 0
        vectors.append(counts + [4, 128])

    # Steep laws clamp the code at 0, shallow ones at 63
    for slope in (0.09, 0.12, 0.2):
        vectors.append(law_counts(650e6, slope, -0.001, 13) + [7, 128])
    for slope in (0.012, 0.02, 0.025):
        vectors.append(law_counts(650e6, slope, 0.0, 13) + [0, 128])

    # Strong curvature and counts at the ends of 14 bits, so u, g, the square's share and the
    # units saturate
    for counts in ([16383, 1, 16383, 16383, 1, 16383], [16383, 1, 16383, 1, 1, 1], [1, 16383, 1, 1, 16383, 1],
                   [8000, 2000, 16383, 16383, 2000, 8000], [8000, 3900, 9000, 9000, 3900, 8000],
                   [5000, 4000, 5200, 5200, 4000, 5000], [2, 1, 16383, 16383, 1, 2], [1, 1, 2, 2, 1, 1],
                   [4000, 3990, 4000, 4000, 3990, 4000], [4000, 3980, 4100, 4100, 3980, 4000],
                   [4000, 3700, 4150, 4150, 3700, 4000], [4000, 3600, 4900, 4900, 3600, 4000],
                   [4000, 3985, 3990, 3990, 3985, 4000], [1, 3, 10, 10, 3, 1], [6000, 5300, 6010, 6010, 5300, 6000]):
        for count in (1, 120, 128, 136, 511):
            vectors.append(counts + [3, count])
    return vectors


def random_vectors(seed=7, total=300):
    chooser = random.Random(seed)
    vectors = []
    for _ in range(total):
        n = chooser.choice(N_VALUES)
        slope = chooser.uniform(0.025, 0.09)
        counts = law_counts(chooser.uniform(500e6, 820e6), slope, -chooser.uniform(-0.1, 0.4) * slope / 9.0, n,
                            chooser.uniform(0.0, 0.004))
        f_band = n * 50e6 * chooser.uniform(0.92, 1.08)
        vectors.append(counts + [chooser.randrange(8), band_count(f_band, n)])
    return vectors


def reference(vector):
    """The law, (code, fail) and the values that pq_ctrl_bwcal's steps leave, by name."""
    counts, band, count = vector[:6], vector[6], vector[7]
    try:
        law = bwcal.Law(*counts)
    except ValueError:
        return None, (bwcal.CODE_MAX, True), []
    # X holds B in 15 bits, which a failing negative slope wraps
    stores = [("u_high", law.u_high), ("u_low", law.u_low), ("slope", law.slope % (1 << 15))]
    if not law.fail:
        stores += [("curve", law.curve), ("ratio", law.ratio)]
    steps, code = bwcal.code_steps(law, count, band)
    if steps:
        twice_units = -1 if steps["twice_units"] is None else steps["twice_units"]
        stores += [("term", steps["term"]), ("square", steps["square"]), ("lock_slope", steps["lock_slope"]),
                   ("twice_units", twice_units)]
    return law, code, stores


def test_edge_vectors_reach_every_clamp():
    seen = set()
    for vector in edge_vectors():
        law, (code, fail), stores = reference(vector)
        if law is None:
            seen.add("zero")
            continue
        if law.fail:
            seen.add("negative" if law.slope < 0 else "law_fail")
            continue
        steps, _ = bwcal.code_steps(law, vector[7], vector[6])
        offset = vector[7] - bwcal.BAND_COUNT_TARGET
        seen.update(name for name, hit in (
            ("u", bwcal.U_LIMIT in (abs(law.u_high), abs(law.u_low))), ("g", abs(law.ratio) == bwcal.G_LIMIT),
            ("correction", steps["correction"] == bwcal.CORRECTION_LIMIT),
            ("offset_low", offset < -bwcal.OFFSET_LIMIT), ("offset_high", offset > bwcal.OFFSET_LIMIT),
            ("units", steps["twice_units"] is None), ("code_0", fail and code == 0),
            ("code_63", fail and code == bwcal.CODE_MAX)) if hit)
    print("clamps reached:", sorted(seen))
    assert seen >= {"zero", "negative", "law_fail", "u", "g", "correction", "offset_low", "offset_high", "units",
                    "code_0", "code_63"}


def localparams(source):
    return {name: int(sign + value) for name, sign, value in
            re.findall(r"localparam logic (?:signed )?\[\d+:0\]\s+(\w+)\s*=\s*(-?)\d+'s?d(\d+);", source)}


def test_rtl_constants_follow_reference():
    source = (ROOT / "rtl" / "pq_ctrl_bwcal.sv").read_text()
    constants = localparams(source)
    expected = {
        "U_LIMIT": bwcal.U_LIMIT, "G_LIMIT": bwcal.G_LIMIT, "CORRECTION_LIMIT": bwcal.CORRECTION_LIMIT,
        "SLOPE_MIN": bwcal.SLOPE_MIN, "RATIO_EXCESS": bwcal.RATIO_EXCESS, "SQUARE_EXCESS": bwcal.SQUARE_EXCESS,
        "UNITS_OFFSET": bwcal.UNITS_OFFSET, "CODE_MAX": bwcal.CODE_MAX,
    }
    print("constants", constants)
    assert constants == expected
    table = re.findall(r"(-?)5'sd(\d+):\s+distance = (-?)13'sd(\d+);", source)
    distances = {int(sign + offset): int(value_sign + value) for sign, offset, value_sign, value in table}
    distances[0] = int(re.search(r"default: distance = (-?)13'sd(\d+);", source).group(2))
    assert [distances[offset] for offset in range(-bwcal.OFFSET_LIMIT, bwcal.OFFSET_LIMIT + 1)] == list(bwcal.DISTANCE)
    dividends = [int(value) for value in re.findall(r"(?:3'd\d|default):\s+dividend = 19'd(\d+);", source)]
    assert dividends == list(bwcal.DIVIDEND)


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
    subprocess.run(["iverilog", "-g2012", "-s", "bwcal_test", "-o", str(image),
                    str(ROOT / "rtl" / "pq_ctrl_bwcal.sv"), str(ROOT / "rtl" / "pq_ctrl_gate.sv"),
                    str(ROOT / "tests" / "logic" / "bwcal_test.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+vectors={path}"], check=True, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    print("\n".join(line for line in lines if not line.startswith(("law ", "code ", "store "))))
    return vectors, lines


def test_rtl_matches_reference(rtl_lines):
    vectors, lines = rtl_lines
    assert f"vectors = {len(vectors)}" in lines
    assert "stray_starts = 0" in lines
    assert "bwcal_test: after reset busy 0 done 0" in lines
    laws, codes, stores = {}, {}, {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("law", "code"):
            values = [int(field) for field in fields[1:]]
            (laws if fields[0] == "law" else codes)[values[0]] = values[1:]
        elif fields and fields[0] == "store":
            stores.setdefault(int(fields[1]), []).append((fields[2], int(fields[3])))
    assert len(laws) == len(codes) == len(vectors)

    mismatches = []
    law_cycles, code_cycles = [], []
    for index, vector in enumerate(vectors):
        law, (code, fail), expected = reference(vector)
        law_fail, law_taken, law_done = laws[index]
        rtl_code, rtl_fail, code_taken, code_done = codes[index]
        if not (law_done and code_done):
            mismatches.append((index, "no done"))
            continue
        if law_fail != int(law is None or law.fail):
            mismatches.append((index, "law_fail", law_fail))
        if law is not None:
            law_cycles.append(law_taken)
            if not law.fail:
                code_cycles.append(code_taken)
            if stores.get(index, []) != expected:
                mismatches.append((index, "stores", stores.get(index, []), expected))
        if [rtl_code, rtl_fail] != [code, int(fail)]:
            mismatches.append((index, "code", [rtl_code, rtl_fail], [code, int(fail)]))
    print(f"{len(vectors)} vectors, law {min(law_cycles)} to {max(law_cycles)} cycles, "
          f"code {min(code_cycles)} to {max(code_cycles)} cycles")
    assert not mismatches, mismatches[:5]
    assert max(code_cycles) <= 70


def test_arithmetic_clock_stops_when_idle(rtl_lines):
    _, lines = rtl_lines
    assert "idle_edges = 0" in lines
    gated, total = next([int(value) for value in line.split()[2:]] for line in lines if line.startswith("gated_share"))
    print(f"gated clock ran {gated} of {total} cycles")
    assert 0 < gated < total


# Shared counter

@pytest.fixture(scope="module")
def counter_lines(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    image = tmp_path_factory.mktemp("count") / "count_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "count_test", "-o", str(image),
                    str(ROOT / "rtl" / "pq_ctrl_count.sv"), str(ROOT / "tests" / "logic" / "count_test.sv")],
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


def test_band_counts_run_back_to_back(counter_lines):
    # Each window is 16 fb8 periods in whole cycles, and no edge is lost between windows
    windows = {}
    for line in counter_lines:
        if line.startswith("band "):
            period, _, value = line.split()[1:]
            windows.setdefault(float(period), []).append(int(value))
    assert len(windows) == 6
    for period, values in windows.items():
        ideal = 16 * period / 20.0
        print(f"fb8 period {period} ns: counts {values} (ideal {ideal:.2f})")
        assert len(values) == 6
        assert all(abs(value - ideal) < 1.0 for value in values)
        assert abs(sum(values[1:]) - 5 * ideal) < 1.0


def test_band_count_time_out_reads_slowest(counter_lines):
    stopped = [line.split() for line in counter_lines if line.startswith("band_stopped ")]
    assert len(stopped) == 1
    assert int(stopped[0][1]) == 511
    assert 320 <= int(stopped[0][2]) <= 323

import math
import random
import re
import subprocess

import pytest

from cacrel.convert import RATIO_MAX, convert, ratio_q412
from cacrel.master import read_master_curve
from conftest import ROOT, icarus_image

MASTER = list(read_master_curve(ROOT / "data/master_curve.json").values)

LATENCY = 41
EARLY_LATENCY = 1
EARLY_REASONS = ("fewer than two edges", "zero divisor")

# Spans of 448 = 14 * 32, so 32 * offset = span * (2j + 1) is a fraction tie at offset 14 (2j + 1)
TIE_CURVE = [1024 + 448 * k for k in range(16)]
# A curve near the top of Q4.12, where r at and below 0xFFFF give different codes
HIGH_CURVE = [64000 + 100 * k for k in range(14)] + [65400, 65500]


class Vector:
    def __init__(self, name, n, d, n30, d30, curve, few_edges=False, restart_lead=0, write_at=0, cancel_at=0):
        self.name = name
        self.operands = (n, d, n30, d30)
        self.curve = list(curve)
        self.few_edges = few_edges
        self.restart_lead, self.write_at, self.cancel_at = restart_lead, write_at, cancel_at
        result = convert(n, d, n30, d30, self.curve, few_edges)
        self.valid, self.error, self.code = result.valid, result.error, result.code
        self.latency = EARLY_LATENCY if result.reason in EARLY_REASONS else LATENCY
        if cancel_at:
            self.valid = self.error = False
            self.code, self.latency = 0, 0
        elif write_at > 1 and not self.error:
            self.valid, self.error, self.code = False, True, 0

    def line(self):
        fields = [*self.operands, int(self.few_edges), *self.curve, self.restart_lead, self.write_at,
                  self.cancel_at, int(self.valid), int(self.error), self.code, self.latency]
        return " ".join(f"{field:x}" for field in fields)


def operands_for_ratio(ratio, rng):
    """(n, d, n30, d30) whose rounded Q4.12 ratio is exactly ratio."""
    for _ in range(20000):
        d30, d, n30 = rng.randrange(1, 4096), rng.randrange(1, 4096), rng.randrange(1, 8192)
        n = round(ratio * d * n30 / (d30 * 4096))
        if n < 8192 and ratio_q412(n, d, n30, d30) == ratio:
            return n, d, n30, d30
    # With D = 1 and N30 = 4096 the ratio is N * D30 exactly
    for d30 in range(1, 4096):
        if ratio % d30 == 0 and ratio // d30 < 8192:
            return ratio // d30, 1, 4096, d30
    raise ValueError(f"no operands give the ratio {ratio}")


def log_uniform(rng, high):
    return min(high, int(math.exp(rng.uniform(0, math.log(high + 1)))))


def ratio_ties(rng, count, low, high):
    """Operands whose exact ratio lies halfway between two Q4.12 steps, rounded to low..high."""
    found = []
    while len(found) < count:
        d, n30, d30 = log_uniform(rng, 4095), log_uniform(rng, 8191), log_uniform(rng, 4095)
        # n * d30 * 8192 = d * n30 (mod 2 * d * n30)
        a, b, modulus = d30 * 8192, d * n30, 2 * d * n30
        g = math.gcd(a, modulus)
        if b % g:
            continue
        step = modulus // g
        first = (b // g) * pow(a // g, -1, step) % step
        n_low = math.floor(low * d * n30 / (d30 * 4096))
        n_high = min(8191, math.ceil(high * d * n30 / (d30 * 4096)))
        start = first + step * max(0, math.ceil((n_low - first) / step))
        candidates = range(start, n_high + 1, step)
        if not candidates:
            continue
        n = rng.choice(candidates)
        assert (2 * n * d30 * 4096 + d * n30) % (2 * d * n30) == 0
        if low <= ratio_q412(n, d, n30, d30) <= high:
            found.append((n, d, n30, d30))
    return found


def rising_curve(rng):
    while True:
        values = sorted(rng.sample(range(1, 1 << 16), 16))
        if all(b > a for a, b in zip(values, values[1:])):
            return values


def edge_vectors(rng):
    vectors = []

    def at_ratio(name, ratio, curve, **keywords):
        vectors.append(Vector(name, *operands_for_ratio(ratio, rng), curve, **keywords))

    # Ratio ties, and one step to each side
    for n, d, n30, d30 in ratio_ties(rng, 40, MASTER[0], MASTER[15] + 2000):
        for delta in (-1, 0, 1):
            if 0 <= n + delta < 8192:
                vectors.append(Vector(f"ratio tie {delta:+d}", n + delta, d, n30, d30, MASTER))
    for n, d, n30, d30 in ratio_ties(rng, 10, TIE_CURVE[0], TIE_CURVE[15]):
        vectors.append(Vector("ratio tie, tie curve", n, d, n30, d30, TIE_CURVE))

    # Fraction ties in every segment, the extended one included, and one step to each side
    for k in range(16):
        for j in (0, 3, 7, 15):
            for delta in (-1, 0, 1):
                at_ratio(f"fraction tie k {k} j {j} {delta:+d}", TIE_CURVE[k] + 14 * (2 * j + 1) + delta, TIE_CURVE)

    # Near-ties on the master curve
    for k in range(16):
        span = MASTER[min(k + 1, 15)] - MASTER[min(k, 14)]
        for j in (0, 7, 15):
            exact = span * (2 * j + 1) / 32
            for offset in (math.floor(exact), math.ceil(exact)):
                at_ratio(f"master near tie k {k} j {j}", MASTER[k] + offset, MASTER)

    # On the entries and one step below
    for curve_name, curve in (("master", MASTER), ("tie", TIE_CURVE)):
        for k in range(16):
            at_ratio(f"{curve_name} at L[{k}]", curve[k], curve)
            at_ratio(f"{curve_name} below L[{k}]", curve[k] - 1, curve)

    # Below L[0]
    at_ratio("ratio 1", 1, MASTER)
    vectors.append(Vector("N zero", 0, 250, 218, 1982, MASTER))
    vectors.append(Vector("smallest ratio", 1, 4095, 8191, 1, MASTER))

    # At 0xFFFF and above
    vectors.append(Vector("r 0xFFFE", *operands_for_ratio(0xFFFE, rng), HIGH_CURVE))
    vectors.append(Vector("r 0xFFFF exactly", 4369, 1, 4096, 15, HIGH_CURVE))
    vectors.append(Vector("r 0x10000 saturates", 4096, 1, 4096, 16, HIGH_CURVE))
    vectors.append(Vector("largest ratio", 8191, 1, 1, 4095, HIGH_CURVE))
    vectors.append(Vector("largest ratio, master", 8191, 1, 1, 4095, MASTER))
    for n, d, n30, d30 in ratio_ties(rng, 6, 0xFFF0, RATIO_MAX + 1):
        for delta in (-1, 0):
            vectors.append(Vector(f"tie near saturation {delta:+d}", n + delta, d, n30, d30, HIGH_CURVE))

    # Extension past L[15] up to code 255
    span = MASTER[15] - MASTER[14]
    for offset in (1, span // 4, span // 2, 1194, 1195, 1276, 1277, span, 3 * span, 40000):
        at_ratio(f"extension offset {offset}", min(MASTER[15] + offset, RATIO_MAX), MASTER)

    # Curves that do not rise
    n, d, n30, d30 = operands_for_ratio(5000, rng)
    for k in (0, 5, 14):
        equal = list(MASTER)
        equal[k + 1] = equal[k]
        vectors.append(Vector(f"equal entries {k} and {k + 1}", n, d, n30, d30, equal))
    falling = list(MASTER)
    falling[9], falling[10] = falling[10], falling[9]
    vectors.append(Vector("falling entries", n, d, n30, d30, falling))
    vectors.append(Vector("zero curve", n, d, n30, d30, [0] * 16))

    # Zero divisors and few edges, alone and with other errors
    vectors.append(Vector("zero N30", 27, 250, 0, 1982, MASTER))
    vectors.append(Vector("zero D", 27, 0, 218, 1982, MASTER))
    vectors.append(Vector("zero D and N30", 0, 0, 0, 1982, MASTER))
    vectors.append(Vector("zero N30, equal entries", 27, 250, 0, 1982, equal))
    vectors.append(Vector("few edges", 27, 250, 218, 1982, MASTER, few_edges=True))
    vectors.append(Vector("few edges, zero counts", 0, 0, 218, 1982, MASTER, few_edges=True))
    vectors.append(Vector("few edges, zero N30", 27, 250, 0, 1982, MASTER, few_edges=True))
    vectors.append(Vector("few edges, equal entries", 27, 250, 218, 1982, equal, few_edges=True))
    vectors.append(Vector("few edges, zero N30, equal entries", 0, 0, 0, 0, equal, few_edges=True))

    # Zero D30 gives a ratio of zero, not an error
    vectors.append(Vector("zero D30", 27, 250, 218, 0, MASTER))

    # Restart, cancel and a curve written during a conversion
    for lead in (1, 2, 13, 20, 40):
        at_ratio(f"restart after {lead}", 6000 + lead, MASTER, restart_lead=lead)
    for cycle in (1, 2, 10, 30, 41):
        at_ratio(f"cancel at {cycle}", 7000, MASTER, cancel_at=cycle)
    for cycle in (1, 2, 15, 30, 36, 41):
        at_ratio(f"curve written at {cycle}", 7000, MASTER, write_at=cycle)
    return vectors


def random_vectors(rng, count):
    vectors = []
    for index in range(count):
        kind = index % 4
        if kind == 0:
            # Any operands
            n, d, n30, d30 = rng.randrange(8192), rng.randrange(4096), rng.randrange(8192), rng.randrange(4096)
            curve = MASTER if rng.random() < 0.5 else rising_curve(rng)
            few_edges = rng.random() < 0.1
        else:
            # Ratios around the curve's range, with calibrations as the sensor gives them
            curve = MASTER if kind != 3 else rising_curve(rng)
            n30, d30 = rng.randrange(16, 8192), rng.randrange(500, 4096)
            target = rng.uniform(0.5 * curve[0], min(1.3 * curve[15], RATIO_MAX))
            d = rng.randrange(1, 4096)
            n = min(8191, max(0, round(target * d * n30 / (d30 * 4096))))
            few_edges = False
        vectors.append(Vector(f"random {index}", n, d, n30, d30, curve, few_edges))
    return vectors


@pytest.fixture(scope="module")
def convert_bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("convert") / "convert_tb.vvp"
    return icarus_image(image, [ROOT / "rtl/convert.sv", ROOT / "tests/convert_tb.sv"])


def run_bench(image, vectors, folder):
    path = folder / "vectors.txt"
    path.write_text("".join(vector.line() + "\n" for vector in vectors))
    output = subprocess.run(["vvp", "-n", str(image), f"+vectors={path}"], check=True, capture_output=True,
                            text=True).stdout
    totals = re.findall(r"^(\d+) passed, (\d+) failed$", output, re.M)
    assert len(totals) == 1, output[-2000:]
    passed, failed = map(int, totals[0])
    misses = [vectors[int(index)].name + ": " + line
              for index, line in re.findall(r"^FAIL vector (\d+) (.*)$", output, re.M)]
    return passed, failed, misses, output


def test_edge_cases(convert_bench, tmp_path):
    vectors = edge_vectors(random.Random(11))
    passed, failed, misses, output = run_bench(convert_bench, vectors, tmp_path)
    print(f"edge cases: {passed} passed, {failed} failed")
    assert (passed, failed) == (len(vectors), 0), "\n".join(misses) or output[-2000:]


def test_random_vectors(convert_bench, tmp_path):
    vectors = random_vectors(random.Random(2024), 4000)
    kinds = {"valid": sum(v.valid for v in vectors), "error": sum(v.error for v in vectors),
             "code 0": sum(v.valid and v.code == 0 for v in vectors),
             "code 255": sum(v.valid and v.code == 255 for v in vectors)}
    # The vectors must cover codes inside the table as well as both ends and the errors
    assert kinds["valid"] > 3000 and kinds["error"] > 60 and kinds["code 0"] > 100 and kinds["code 255"] > 100
    assert len({v.code for v in vectors if v.valid}) == 256
    passed, failed, misses, output = run_bench(convert_bench, vectors, tmp_path)
    print(f"random vectors: {passed} passed, {failed} failed")
    assert (passed, failed) == (len(vectors), 0), "\n".join(misses[:40]) or output[-2000:]


def test_bench_catches_a_wrong_code(convert_bench, tmp_path):
    vectors = edge_vectors(random.Random(11))[:20]
    wrong = next(v for v in vectors if v.valid)
    wrong.code = (wrong.code + 1) % 256
    passed, failed, misses, _ = run_bench(convert_bench, vectors, tmp_path)
    assert (passed, failed) == (len(vectors) - 1, 1) and wrong.name in misses[0]


def test_bench_fails_on_a_garbled_vector_file(convert_bench, tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text("1 2 3\n")
    output = subprocess.run(["vvp", "-n", str(convert_bench), f"+vectors={path}"], check=True, capture_output=True,
                            text=True).stdout
    assert re.search(r"^0 passed, 1 failed$", output, re.M)

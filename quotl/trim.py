# Cutoff trim search

import argparse
import math
import sys
from dataclasses import dataclass, field

from quotl import DataError, print_figures
from quotl import acsweep

TARGET_HZ = 8000.0
TOLERANCE = 0.015
CODE_MIN = 0
CODE_MAX = 31
FIRST_CODES = (8, 24)
MAX_STEPS = 2


@dataclass
class TrimResult:
    code: int
    fc_hz: float
    inside: bool
    measured: dict = field(default_factory=dict)


def _check_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not CODE_MIN <= code <= CODE_MAX:
        raise DataError(f"trim code {code!r} is not an integer in {CODE_MIN}..{CODE_MAX}")
    return code


def _check_fc(code, fc):
    try:
        value = float(fc)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise DataError(f"code {code}: measured fc {fc!r} is not a positive frequency")
    return value


def clamp(code):
    return min(CODE_MAX, max(CODE_MIN, code))


def predict_code(code_a, fc_a, code_b, fc_b, target=TARGET_HZ):
    code_a, code_b = _check_code(code_a), _check_code(code_b)
    fc_a, fc_b = _check_fc(code_a, fc_a), _check_fc(code_b, fc_b)
    if code_a == code_b:
        raise DataError("the two measurements must be at different codes")

    # refuse a falling line, since Io and fc both rise with the code
    slope = (fc_b - fc_a) / (code_b - code_a)
    if slope <= 0:
        raise DataError(f"fc does not rise with the code ({fc_a:.6g} Hz at {code_a}, {fc_b:.6g} Hz at {code_b})")

    exact = code_a + (target - fc_a) / slope
    return clamp(math.floor(exact + 0.5))


def inside(fc, target=TARGET_HZ, tolerance=TOLERANCE):
    return abs(fc / target - 1) <= tolerance


def search(measure, target=TARGET_HZ, tolerance=TOLERANCE, first_codes=FIRST_CODES,
           max_steps=MAX_STEPS, report=None):
    measured = {}

    def verify(code):
        if code not in measured:
            measured[code] = _check_fc(code, measure(code))
            if report:
                report(f"code {code}: fc {measured[code] / 1000:.4f} kHz")
        return measured[code]

    # measure the two anchor codes
    code_a, code_b = first_codes
    code = predict_code(code_a, verify(code_a), code_b, verify(code_b), target)
    fc = verify(code)

    # step towards the target while outside the window
    for _ in range(max_steps):
        if inside(fc, target, tolerance):
            break
        step = 1 if fc < target else -1
        if clamp(code + step) == code:
            break
        code += step
        fc = verify(code)

    return TrimResult(code, fc, inside(fc, target, tolerance), measured)


def measure_from_sweep_file(path):
    frequency, magnitude = acsweep.read_response(path)
    return acsweep.cutoff(frequency, magnitude)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m quotl.trim",
        description="trim search over sweep files, one a code, named by a pattern such as sweeps/code{code:02d}.txt",
    )
    parser.add_argument("pattern", metavar="PATTERN")
    arguments = parser.parse_args(argv)
    if "{code" not in arguments.pattern:
        parser.error("PATTERN must contain {code}")

    def measure(code):
        path = arguments.pattern.format(code=code)
        print(f"trim: reading {path}", flush=True)
        return measure_from_sweep_file(path)

    try:
        result = search(measure, report=lambda text: print(f"trim: {text}", flush=True))
        print_figures({"code": result.code, "fc_khz": result.fc_hz / 1000, "pass": int(result.inside)})
    except (OSError, DataError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

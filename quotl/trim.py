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

# gain trim on GTRIM[6:0]
TARGET_GAIN_DB = 0.0
GAIN_TOLERANCE_DB = 0.1
GAIN_CODE_MIN = 0
GAIN_CODE_MAX = 127
GAIN_FIRST_CODES = (24, 72)

# the cutoff and gain rows that a trimmed sample must meet
FC_LIMITS_KHZ = (7.6, 8.4)
GAIN_LIMIT_DB = 0.7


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


def meets_rows(fc_khz, gain_db):
    """Whether one held point meets the cutoff and the 1 kHz gain rows."""
    for name, value in (("fc", fc_khz), ("gain", gain_db)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DataError(f"{name} {value!r} is not a finite number")
    return FC_LIMITS_KHZ[0] <= fc_khz <= FC_LIMITS_KHZ[1] and abs(gain_db) <= GAIN_LIMIT_DB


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


def _check_gain_code(code):
    if isinstance(code, bool) or not isinstance(code, int) or not GAIN_CODE_MIN <= code <= GAIN_CODE_MAX:
        raise DataError(f"gain code {code!r} is not an integer in {GAIN_CODE_MIN}..{GAIN_CODE_MAX}")
    return code


def _check_gain(code, gain_db):
    try:
        value = float(gain_db)
    except (TypeError, ValueError):
        value = math.nan
    if not math.isfinite(value):
        raise DataError(f"gain code {code}: measured gain {gain_db!r} is not a finite number of dB")
    return value


def predict_gain_code(code_a, gain_a_db, code_b, gain_b_db, target_db=TARGET_GAIN_DB):
    code_a, code_b = _check_gain_code(code_a), _check_gain_code(code_b)
    gain_a_db, gain_b_db = _check_gain(code_a, gain_a_db), _check_gain(code_b, gain_b_db)
    if code_a == code_b:
        raise DataError("the two gain readings must be at different gain codes")

    # the DAC scales the expander's Iref, so the gain is linear in the code as a ratio, not in dB
    gain_a, gain_b = 10 ** (gain_a_db / 20), 10 ** (gain_b_db / 20)
    slope = (gain_b - gain_a) / (code_b - code_a)
    if slope <= 0:
        raise DataError(f"the gain does not rise with the gain code "
                        f"({gain_a_db:.4g} dB at {code_a}, {gain_b_db:.4g} dB at {code_b})")

    exact = code_a + (10 ** (target_db / 20) - gain_a) / slope
    return min(GAIN_CODE_MAX, max(GAIN_CODE_MIN, math.floor(exact + 0.5)))


def gain_inside(gain_db, target_db=TARGET_GAIN_DB, tolerance_db=GAIN_TOLERANCE_DB):
    return abs(gain_db - target_db) <= tolerance_db


@dataclass
class FullTrimResult:
    code: int
    gain_code: int
    fc_hz: float
    gain_db: float
    inside: bool
    measured: dict = field(default_factory=dict)


def search_both(measure, target=TARGET_HZ, tolerance=TOLERANCE, first_codes=FIRST_CODES,
                target_db=TARGET_GAIN_DB, tolerance_db=GAIN_TOLERANCE_DB,
                gain_first_codes=GAIN_FIRST_CODES, max_steps=MAX_STEPS, report=None):
    """Trim fc and gain together; measure(code, gain_code) returns (fc in Hz, gain at 1 kHz in dB)."""
    measured = {}

    def verify(code, gain_code):
        key = (_check_code(code), _check_gain_code(gain_code))
        if key not in measured:
            reading = measure(*key)
            try:
                fc, gain_db = reading
            except (TypeError, ValueError):
                raise DataError(f"codes {key}: the measurement gave {reading!r}, not fc and gain") from None
            measured[key] = (_check_fc(code, fc), _check_gain(gain_code, gain_db))
            if report:
                report(f"code {code}, gain code {gain_code}: fc {measured[key][0] / 1000:.4f} kHz, "
                       f"gain {measured[key][1]:+.3f} dB")
        return measured[key]

    # measure the two anchor points, each at its own fc code and gain code
    (code_a, code_b), (gain_code_a, gain_code_b) = first_codes, gain_first_codes
    fc_a, gain_a = verify(code_a, gain_code_a)
    fc_b, gain_b = verify(code_b, gain_code_b)
    code = predict_code(code_a, fc_a, code_b, fc_b, target)
    gain_code = predict_gain_code(gain_code_a, gain_a, gain_code_b, gain_b, target_db)
    fc, gain_db = verify(code, gain_code)

    # step each code that misses towards its target, both in one sweep
    for _ in range(max_steps):
        fc_ok, gain_ok = inside(fc, target, tolerance), gain_inside(gain_db, target_db, tolerance_db)
        if fc_ok and gain_ok:
            break
        next_code = code if fc_ok else clamp(code + (1 if fc < target else -1))
        next_gain_code = gain_code
        if not gain_ok:
            step = 1 if gain_db < target_db else -1
            next_gain_code = min(GAIN_CODE_MAX, max(GAIN_CODE_MIN, gain_code + step))
        if (next_code, next_gain_code) == (code, gain_code):
            break
        code, gain_code = next_code, next_gain_code
        fc, gain_db = verify(code, gain_code)

    passed = inside(fc, target, tolerance) and gain_inside(gain_db, target_db, tolerance_db)
    return FullTrimResult(code, gain_code, fc, gain_db, passed, measured)


def measure_from_sweep_file(path):
    frequency, magnitude = acsweep.read_response(path)

    # name the file in what the analysis refuses
    try:
        return acsweep.cutoff(frequency, magnitude)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def point_from_sweep_file(path):
    """fc in Hz and gain at 1 kHz in dB of one sweep file."""
    figures = acsweep.measure_file(path)
    return figures["fc_khz"] * 1000, figures["gain_1k_db"]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m quotl.trim",
        description="trim search over sweep files, one a code, named by a pattern such as "
                    "sweeps/code{code:02d}.txt, or sweeps/code{code:02d}_gain{gain_code:03d}.txt "
                    "to trim the gain code too",
    )
    parser.add_argument("pattern", metavar="PATTERN")
    arguments = parser.parse_args(argv)
    if "{code" not in arguments.pattern:
        parser.error("PATTERN must contain {code}")

    def measure(code):
        path = arguments.pattern.format(code=code)
        print(f"trim: reading {path}", flush=True)
        return measure_from_sweep_file(path)

    def measure_both(code, gain_code):
        path = arguments.pattern.format(code=code, gain_code=gain_code)
        print(f"trim: reading {path}", flush=True)
        return point_from_sweep_file(path)

    report = lambda text: print(f"trim: {text}", flush=True)  # noqa: E731
    try:
        if "{gain_code" in arguments.pattern:
            result = search_both(measure_both, report=report)
            print_figures({"code": result.code, "gain_code": result.gain_code, "fc_khz": result.fc_hz / 1000,
                           "gain_1k_db": result.gain_db, "pass": int(result.inside)})
        else:
            result = search(measure, report=report)
            print_figures({"code": result.code, "fc_khz": result.fc_hz / 1000, "pass": int(result.inside)})
    except (OSError, DataError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

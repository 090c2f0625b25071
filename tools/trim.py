"""Production trim pick for the tdac full scale.

The tester reads one DC voltage V8 at ATEST (code 255, 27 C, 1.80 V, trim 8,
sample switch closed, test mux on). The 4-bit trim k scales the reference
mirror gain by the designed law

    g(k) / g(8) = (74 + k) / (90 - k)

(74 + k cascoded NMOS leg units sink from a cascoded PMOS diode of 45 - k/2
units: legs add current linearly while diode width is removed; spice/tdac_ref.sp). The held level
at trim k is predicted as V(k) = V8 * g(k)/g(8) - offset, where offset is the
measured ATEST-minus-VHOLD offset, and the pick is the k whose V(k) is nearest
the target 255/256 V (the lower k on an exact tie).

CLI: python3 tools/trim.py V8 [--offset V]  prints the code; exit 2 on bad input.
"""
import argparse
import math
import numbers
import sys

TARGET_V = 255 / 256  # 0.99609375 V, the full-scale held level
CODES = range(16)


def ratio(k):
    """g(k)/g(8) for the integer trim code k in 0..15."""
    if isinstance(k, bool) or not isinstance(k, numbers.Integral) or not 0 <= k <= 15:
        raise ValueError(f"trim code must be an integer 0..15, got {k!r}")
    return (74 + int(k)) / (90 - int(k))


def _finite(x, name):
    """x as a finite float; ValueError for anything else (text, NaN, inf, None)."""
    if isinstance(x, bool):
        raise ValueError(f"{name} must be a number, got {x!r}")
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {x!r}") from None
    if not math.isfinite(x):
        raise ValueError(f"{name} must be finite, got {x!r}")
    return x


def predict(v8, k, offset=0.0):
    """Predicted held level (V) at trim k from the ATEST reading v8 at trim 8."""
    return _finite(v8, "V8") * ratio(k) - _finite(offset, "offset")


def pick(v8, offset=0.0):
    """Trim code whose predicted held level is nearest TARGET_V.

    Raises ValueError for a non-finite or non-positive reading, or one the trim
    range cannot reach: the best code still misses the target by more than half
    the largest step between neighbouring codes at that reading.
    """
    v8, offset = _finite(v8, "V8"), _finite(offset, "offset")
    if v8 <= 0:
        raise ValueError(f"V8 must be positive, got {v8}")
    levels = [predict(v8, k, offset) for k in CODES]
    best = min(CODES, key=lambda k: abs(levels[k] - TARGET_V))
    half_step = max(b - a for a, b in zip(levels, levels[1:])) / 2
    miss = levels[best] - TARGET_V
    if abs(miss) > half_step:
        raise ValueError(f"V8 = {v8} V is outside the trim range: code {best} "
                         f"still misses the target by {miss * 1e3:+.1f} mV")
    return best


def main(argv=None):
    ap = argparse.ArgumentParser(description="Pick the tdac full-scale trim code from V8.")
    ap.add_argument("v8", help="ATEST voltage at code 255, trim 8 (V)")
    ap.add_argument("--offset", default="0.0", help="ATEST minus held level (V), default 0")
    args = ap.parse_args(argv)  # a missing argument exits 2 with usage on stderr
    try:
        print(pick(args.v8, args.offset))
    except ValueError as e:
        print(f"trim.py: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

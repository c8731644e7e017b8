"""TDC decode and stage-delay fit"""

import math

STAGES = 32

# A bubble costs two mismatches against the nearest thermometer.
BUBBLE_LIMIT = 1


class DecodeError(ValueError):
    pass


def bits_of(levels, vdd, stages=STAGES):
    """Logic levels of sampled outputs, read against half the supply as the logic does."""
    if not vdd or not math.isfinite(vdd) or vdd <= 0:
        raise DecodeError(f"bad supply {vdd!r}")
    levels = list(levels)
    if len(levels) != stages:
        raise DecodeError(f"{len(levels)} samples, expected {stages}")
    bits = []
    for index, level in enumerate(levels):
        if level is None or not math.isfinite(level):
            raise DecodeError(f"q{index} sample is {level!r}")
        if level < -0.2 * vdd or level > 1.2 * vdd:
            raise DecodeError(f"q{index} sample {level} V is off the rails")
        bits.append(1 if level > 0.5 * vdd else 0)
    return bits


def rail_error(levels, vdd, stages=STAGES):
    """Largest distance of any sampled output from its nearer rail, in volts."""
    bits_of(levels, vdd, stages)
    return max(min(abs(level), abs(vdd - level)) for level in levels)


def decode(bits, stages=STAGES, bubbles=BUBBLE_LIMIT):
    """Count of ones of q[0..31], refused when it is too far from a thermometer."""
    bits = list(bits)
    if len(bits) != stages:
        raise DecodeError(f"{len(bits)} bits, expected {stages}")
    if any(bit not in (0, 1) for bit in bits):
        raise DecodeError(f"bits must be 0 or 1: {bits}")
    code = sum(bits)

    # Compare with the thermometer of the same count
    mismatches = sum(1 for index, bit in enumerate(bits) if bit != (1 if index < code else 0))
    if mismatches > 2 * bubbles:
        raise DecodeError(f"not a thermometer ({mismatches} bits out of place): {pattern(bits)}")
    return code


def pattern(bits):
    """q[0] first, as a string."""
    return "".join(str(bit) for bit in bits)


def fit_stage_delay(delays, codes, stages=STAGES):
    """Least-squares stage delay and zero-code delay from (delay, code) pairs inside the chain."""
    delays = list(delays)
    codes = list(codes)
    if len(delays) != len(codes):
        raise ValueError(f"{len(delays)} delays against {len(codes)} codes")
    points = []
    for delay, code in zip(delays, codes):
        if not (math.isfinite(delay) and math.isfinite(code)):
            raise ValueError(f"non-finite point ({delay}, {code})")
        if 0 < code < stages:
            points.append((delay, code))
    if len(points) < 3:
        raise ValueError(f"only {len(points)} points inside the chain, need 3")

    # Regress code on delay
    count = len(points)
    mean_delay = sum(delay for delay, _ in points) / count
    mean_code = sum(code for _, code in points) / count
    spread = sum((delay - mean_delay) ** 2 for delay, _ in points)
    if spread == 0:
        raise ValueError("all delays are equal")
    slope = sum((delay - mean_delay) * (code - mean_code) for delay, code in points) / spread
    if slope <= 0:
        raise ValueError(f"code falls as the delay grows (slope {slope})")
    stage = 1.0 / slope

    # A code n is read from n - 1/2 stages past the zero-code delay on average
    zero = mean_delay - (mean_code - 0.5) * stage
    return stage, zero


def code_error_max(codes, targets):
    """Largest |code - target| over paired runs."""
    codes = list(codes)
    targets = list(targets)
    if not codes or len(codes) != len(targets):
        raise ValueError(f"{len(codes)} codes against {len(targets)} targets")
    return max(abs(code - target) for code, target in zip(codes, targets))

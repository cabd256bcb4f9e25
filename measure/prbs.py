"""PRBS patterns and their PWL sources."""

TAPS = {7: (7, 6), 15: (15, 14)}


def sequence(order):
    """One period of the PRBS of this order from an all-ones register, oldest bit first."""
    if order not in TAPS:
        raise ValueError(f"no PRBS of order {order}")
    first, second = TAPS[order]
    register, bits = [1] * order, []
    for _ in range(2 ** order - 1):
        bits.append(register[-1])
        register = [register[first - 1] ^ register[second - 1]] + register[:-1]
    return bits


def pwl(bits, bit, start, edge, high="{vdd}"):
    """PWL points (time in seconds, level) for bits from start, low before and after, with linear edges."""
    points, level = [(0.0, "0")], 0
    for index, value in enumerate(list(bits) + [0]):
        if value != level:
            when = start + index * bit
            points += [(when, high if level else "0"), (when + edge, high if value else "0")]
            level = value
    return points


def source(name, node, points):
    """A voltage source line with continuation lines of eight points each."""
    words = [f"{when:.6e} {level}" for when, level in points]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(words[start:start + 8]) for start in range(0, len(words), 8)]
    return "\n".join(lines) + " )\n"


def breakpoints(windows, spacing):
    """Points of a flat PWL whose corners put a breakpoint every spacing within each (start, stop) window."""
    points = [(0.0, "0")]
    for start, stop in windows:
        count = round((stop - start) / spacing)
        points += [(start + index * spacing, "0") for index in range(count + 1)]
    return points

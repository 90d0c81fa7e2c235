"""CDS transfer over a charge ramp: the photodiode and FD charge-to-voltage curve, then the follower."""

import bisect

from .settling import ModelError


def interpolate(points, x):
    """Linear interpolation in (x, y) points of rising x; outside them is an error."""
    xs = [point[0] for point in points]
    if not xs[0] <= x <= xs[-1]:
        raise ModelError(f"{x:.4f} lies outside the simulated range {xs[0]:.4f} to {xs[-1]:.4f}")
    index = min(max(bisect.bisect_right(xs, x) - 1, 0), len(points) - 2)
    (x0, y0), (x1, y1) = points[index], points[index + 1]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def rising(points, name):
    """Points sorted by level, each level once."""
    points = sorted(points)
    if len(points) < 2:
        raise ModelError(f"{name} needs at least two points")
    if any(later[0] == earlier[0] for earlier, later in zip(points, points[1:])):
        raise ModelError(f"{name} has two points at one level")
    return points


def cds_output(charge, fd_reset, fd_signal, follower):
    """CDS output for a charge: the follower's transfer at FD's reset level less that at its signal level.

    fd_reset and fd_signal are (charge, FD level) points from the pixel's reads, follower is
    (FD level, bus level) points of the follower's DC transfer.
    """
    follower = rising(follower, "the follower's transfer")
    reset = interpolate(rising(fd_reset, "FD's reset levels"), charge)
    signal = interpolate(rising(fd_signal, "FD's signal levels"), charge)
    return interpolate(follower, reset) - interpolate(follower, signal)


def ramp(top, steps):
    if top <= 0 or steps < 2:
        raise ModelError("a ramp needs a positive top and at least two steps")
    return [top * index / steps for index in range(steps + 1)]


def inl(outputs):
    """Largest deviation from the end-point line and from the best-fit line, in % of full scale."""
    if len(outputs) < 3:
        raise ModelError("INL needs at least three points")
    count = len(outputs)
    full_scale = outputs[-1][1] - outputs[0][1]
    if full_scale <= 0:
        raise ModelError("the transfer does not rise over the ramp")
    (x0, y0), (x1, y1) = outputs[0], outputs[-1]
    end_point = max(abs(y - (y0 + (y1 - y0) * (x - x0) / (x1 - x0))) for x, y in outputs)
    mean_x = sum(x for x, _ in outputs) / count
    mean_y = sum(y for _, y in outputs) / count
    slope = (sum((x - mean_x) * (y - mean_y) for x, y in outputs)
             / sum((x - mean_x) ** 2 for x, _ in outputs))
    best_fit = max(abs(y - (mean_y + slope * (x - mean_x))) for x, y in outputs)
    return 100 * end_point / full_scale, 100 * best_fit / full_scale

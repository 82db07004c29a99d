import numpy

RAMP = 20e-12


def clock_points(rises, high_time, vdd, ramp=RAMP):
    """PWL points of a clock that is low at the start and rises at each given time
    for high_time. Every crossing of vdd/2 falls on an edge's centre."""
    points = [(0.0, 0.0)]
    for rise in rises:
        for centre, level in ((rise, vdd), (rise + high_time, 0.0)):
            points.append((centre - ramp / 2, points[-1][1]))
            points.append((centre + ramp / 2, level))
    return points


def sample(columns, stop, step=None):
    """Waveforms given as PWL points (name: [(t, v), ...]) or functions of time,
    on the union of their breakpoints and an optional regular grid."""
    times = {0.0, stop}
    for points in columns.values():
        if not callable(points):
            times.update(t for t, _ in points if 0.0 <= t <= stop)
    if step:
        times.update(numpy.arange(0.0, stop, step).tolist())
    grid = numpy.array(sorted(times))
    data = {"time": grid.tolist()}
    for name, points in columns.items():
        if callable(points):
            data[name] = [float(points(t)) for t in grid]
        else:
            t, v = zip(*points)
            data[name] = numpy.interp(grid, t, v).tolist()
    return data

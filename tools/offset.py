import math
import re
import statistics

from tools import spicerun

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


class OffsetError(spicerun.SpiceError):
    pass


def check_log(text, what="ngspice"):
    """Fail on an aborted analysis, an error, a failed meas, or an operating point that no stepping rescued."""
    try:
        spicerun.check_log(text, what)
    except spicerun.SpiceError as error:
        raise OffsetError(str(error)) from None


def figures(text):
    values = {}
    for name, word in FIGURE.findall(text):
        try:
            number = float(word)
        except ValueError:
            continue
        if not math.isfinite(number):
            raise OffsetError(f"{name} is {word}")
        values.setdefault(name, []).append(number)
    return values


def read_columns(path, count):
    rows = []
    for line in open(path):
        words = line.split()
        if not words or not re.match(r"[-+.\d]", words[0]):
            continue
        if len(words) != count:
            raise OffsetError(f"{path}: a row has {len(words)} values, not {count}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise OffsetError(f"{path}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, row)):
            raise OffsetError(f"{path}: not a finite number in '{line.strip()}'")
        rows.append(row)
    if len(rows) < 2:
        raise OffsetError(f"{path}: {len(rows)} rows, at least 2 are needed")
    return [list(column) for column in zip(*rows)]


def crossing(x, y, level=0.0):
    """The x where y passes level, by linear interpolation. y must pass it exactly once."""
    if len(x) != len(y) or len(x) < 2:
        raise OffsetError("a crossing needs two equal columns of at least two points")
    if any(later <= earlier for earlier, later in zip(x, x[1:])):
        raise OffsetError("the swept values do not rise")
    side = [value - level for value in y]
    changes = [index for index in range(len(side) - 1) if (side[index] > 0) != (side[index + 1] > 0)]
    if len(changes) != 1:
        raise OffsetError(f"the curve passes {level:g} {len(changes)} times, not once")
    index = changes[0]
    return x[index] + (x[index + 1] - x[index]) * side[index] / (side[index] - side[index + 1])


def period_average(time, values, start, period, count=None):
    """Mean of values over whole periods from start, by the trapezoidal rule; the mean and the periods used."""
    if len(time) != len(values) or len(time) < 2:
        raise OffsetError("an average needs two equal columns of at least two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise OffsetError("time does not rise")
    whole = math.floor((time[-1] - start) / period + 1e-9)
    if count is not None:
        if count > whole:
            raise OffsetError(f"{count} periods asked, the run holds {whole}")
        whole = count
    if whole < 1 or start < time[0]:
        raise OffsetError("the run holds no whole period after its start")
    stop = start + whole * period

    def at(instant):
        index = max(index for index in range(len(time)) if time[index] <= instant)
        if index == len(time) - 1:
            return values[index]
        share = (instant - time[index]) / (time[index + 1] - time[index])
        return values[index] + share * (values[index + 1] - values[index])

    points = [(start, at(start))]
    points += [(instant, value) for instant, value in zip(time, values) if start < instant < stop]
    points.append((stop, at(stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start), whole


def linear_fit(x, y):
    if len(x) != len(y) or len(set(x)) < 2:
        raise OffsetError("a fit needs two equal columns with two distinct x")
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    return slope, mean_y - slope * mean_x


def next_offset(tried, target):
    """The next added offset to try, one span beyond the end nearer the target, or None once bracketed."""
    tried = sorted(tried)
    sides = {average > target for _, average in tried}
    if len(sides) == 2:
        return None
    if len(tried) < 2:
        raise OffsetError("a step needs two tried offsets")
    span = tried[-1][0] - tried[0][0]
    rising = tried[-1][1] > tried[0][1]
    return tried[-1][0] + span if rising == (True not in sides) else tried[0][0] - span


def residual(data_x, data_average, target, sweep_x, sweep_output):
    """(x_star, x0, residual) from the held chain.

    x_star is the added input offset where the with-data average meets target, the loop amplifier's own
    offset as the chain output sees it. x0 nulls the chain output without data. The residual input
    offset of the closed loop is x_star - x0.
    """
    x_star = crossing(data_x, data_average, target)
    x0 = crossing(sweep_x, sweep_output)
    return x_star, x0, x_star - x0


def spread(values):
    if len(values) < 2:
        raise OffsetError(f"{len(values)} samples, at least 2 are needed")
    if not all(map(math.isfinite, values)):
        raise OffsetError("a sample is not a finite number")
    worst = max(values, key=abs)
    return statistics.fmean(values), statistics.stdev(values), worst

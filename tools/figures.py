import math
import re

LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def number(name, value):
    """value as a float; a value that is not a finite number fails."""
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise FigureError(f"'{name}' is {value!r}, not a number") from None
    if not math.isfinite(result):
        raise FigureError(f"'{name}' is {value}")
    return result


def every_figure(text):
    """(name, value) of every line in order; a non-blank line that is not 'name = number' fails."""
    figures = []
    for index, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise FigureError(f"line {index}: not 'name = number': {line.strip()[:80]}")
        try:
            figures.append((match[1], number(match[1], match[2])))
        except FigureError as error:
            raise FigureError(f"line {index}: {error}") from None
    return figures


def named_figures(text, names):
    """The named figures, each on exactly one 'name = number' line; other lines are passed over."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1] in found:
            found[match[1]].append(match[2])
    figures = {}
    for name, values in found.items():
        if len(values) != 1:
            raise FigureError(f"'{name}' given {len(values)} times, once expected")
        figures[name] = number(name, values[0])
    return figures

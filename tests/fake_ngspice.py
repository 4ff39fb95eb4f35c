"""Stands in for ngspice on the offset bench's decks, with a held chain of known offset.

It follows the deck's control block and writes each wrdata table from the chain's model, or fails a deck named in
the settings. The added offset is 100 ohm times iofs, the DC output is a tanh of the added offset plus the chain's
offset, and the with-data ef4 average is linear in the same sum, with a ripple of one PRBS7 period.
"""
import json
import math
import re
import sys
from pathlib import Path

OHMS = 100.0
SWING = 0.3
GAIN = 180.0
RIPPLE = 0.2
PERIOD = 12.7e-9
AVERAGE_START = 1.0e-9
STEP = 10e-12


def number(word, names):
    if word.startswith("$"):
        return names[word[1:]]
    scale = {"u": 1e-6, "m": 1e-3, "n": 1e-9, "p": 1e-12}.get(word[-1].lower(), 1.0)
    return float(word[:-1] if scale != 1.0 else word) * scale


def sweep(start, stop, step):
    count = round((stop - start) / step) + 1
    return [start + index * step for index in range(count)]


def main():
    chain = json.loads(Path(sys.argv[1]).read_text())
    deck_name = Path(sys.argv[-1]).stem
    text = Path(sys.argv[-1]).read_text()
    if deck_name in chain.get("fail", []):
        print(f"Circuit: {text.splitlines()[0]}\ndoAnalyses: TRAN:  Timestep too small; time = 1.2e-10")
        return 1
    control = text[text.index(".control"):text.index(".endc")].splitlines()

    offset, target = chain["offset_v"], chain["target_v"]
    sensitivity, imbalance = chain["sensitivity"], chain["imbalance_v"]
    current, names, analysis = 0.0, {}, None

    def output(added):
        return SWING * math.tanh(GAIN * (added + offset) / SWING)

    def table(columns):
        return "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in zip(*columns))

    rows = 0
    for line in control:
        words = line.split()
        if re.match(r"alter iofs dc = ", line):
            current = float(words[-1])
        elif re.match(r"dc vcode ", line):
            analysis = ("codes", sweep(*(int(word) for word in words[2:5])))
        elif re.match(r"dc iofs ", line):
            analysis = ("iofs", sweep(*(number(word, names) for word in words[2:5])))
        elif re.match(r"meas dc icross when o4 = 0", line):
            points = analysis[1]
            values = [output(OHMS * point) for point in points]
            index = next(index for index in range(len(values) - 1) if (values[index] > 0) != (values[index + 1] > 0))
            share = values[index] / (values[index] - values[index + 1])
            names["icross"] = points[index] + share * (points[index + 1] - points[index])
        elif re.match(r"let \w+ = icross [-+] ", line):
            value = number(words[5], names)
            names[words[1]] = names["icross"] + (value if words[4] == "+" else -value)
        elif words and words[0] == "tran":
            analysis = ("tran", number(words[2], names))
        elif words and words[0] == "wrdata":
            path = Path(words[1])
            kind, points = analysis
            if kind == "codes":
                # the chain's ef4 output with the loop closed, the target at the found code
                sense = [target + 0.4e-3 * (point - chain["code"]) for point in points]
                control_v = [0.67 - 0.05 * point for point in points]
                high = [1.2 if point < chain["code"] - 3 else 0.0 for point in points]
                low = [1.2 if point > chain["code"] + 3 else 0.0 for point in points]
                path.write_text(table([points, high, low, control_v, sense]))
            elif kind == "iofs":
                added = [OHMS * point for point in points]
                path.write_text(table([points, added, [output(value) for value in added]]))
            else:
                average = sensitivity * (OHMS * current + offset) + imbalance
                time = sweep(0.0, points, STEP)
                ripple = [RIPPLE * math.sin(2 * math.pi * (moment - AVERAGE_START) / PERIOD) for moment in time]
                path.write_text(table([time, [average + value for value in ripple]]))
            rows += len(points) if kind != "tran" else round(points / STEP)
    print(f"Circuit: {text.splitlines()[0]}\nNo. of Data Rows : {rows}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

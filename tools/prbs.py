import argparse
import sys
from dataclasses import dataclass

PERIOD = 127
SEED = 0x7F
BIT_RATE = 10e9
RISE_20_80 = 25e-12
LEAD_IN = 2e-9


def prbs7(count, seed=SEED):
    """Return count bits of PRBS7 (x^7 + x^6 + 1) from a 7-bit seed.

    Every bit obeys b[n] = b[n-6] ^ b[n-7], and the sequence repeats after 127 bits.
    """
    state = seed & 0x7F
    if state == 0:
        raise ValueError("the PRBS7 seed must be non-zero")

    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def bit_starts(count, bit_rate=BIT_RATE, lead_in=LEAD_IN):
    """Start time of each bit in seconds, taken at the centre of its edge."""
    return [lead_in + index / bit_rate for index in range(count)]


def nrz_corners(bits, amplitude_mvppd, bit_rate=BIT_RATE, rise_20_80=RISE_20_80, lead_in=LEAD_IN):
    """Corner points (times, volts) of the open-circuit EMF of the positive side.

    The negative side is the same waveform negated. The waveform is zero up to
    lead_in, and bit k's edge is centred on its start time lead_in + k / bit_rate.
    """
    # A source of 50 ohm a side delivers half its open-circuit swing into a matched
    # 100 ohm load. Each side's EMF therefore swings the full mVppd value peak to peak,
    # and the differential EMF swings twice the mVppd value.
    level = amplitude_mvppd * 1e-3 / 2
    edge = rise_20_80 / 0.6
    unit = 1 / bit_rate
    if edge >= unit:
        raise ValueError("the edges are longer than a bit")

    starts = bit_starts(len(bits), bit_rate, lead_in)
    times = [0.0, lead_in]
    volts = [0.0, 0.0]
    previous = None
    for bit, start in zip(bits, starts):
        value = level if bit else -level
        if previous is None:
            times.append(start + edge / 2)
            volts.append(value)
        elif value != previous:
            times += [start - edge / 2, start + edge / 2]
            volts += [previous, value]
        previous = value

    if bits:
        times.append(starts[-1] + unit)
        volts.append(previous)
    return times, volts


def pwl_text(times, volts, scale=1.0, pairs_per_line=4):
    """ngspice pwl(...) text of the points, scaled, with continuation lines."""
    pairs = [f"{time:.7e} {scale * volt + 0.0:.7e}" for time, volt in zip(times, volts)]
    lines = [" ".join(pairs[index:index + pairs_per_line]) for index in range(0, len(pairs), pairs_per_line)]
    return "pwl(" + "\n+ ".join(lines) + ")"


@dataclass
class NrzSource:
    bits: list
    starts: list
    positive: str
    negative: str


def pattern_source(bits, amplitude_mvppd, bit_rate=BIT_RATE, rise_20_80=RISE_20_80, lead_in=LEAD_IN):
    """The bits, their start times and the pwl texts of both sides of the source."""
    bits = list(bits)
    times, volts = nrz_corners(bits, amplitude_mvppd, bit_rate, rise_20_80, lead_in)
    return NrzSource(
        bits=bits,
        starts=bit_starts(len(bits), bit_rate, lead_in),
        positive=pwl_text(times, volts),
        negative=pwl_text(times, volts, scale=-1.0),
    )


def nrz_source(count, amplitude_mvppd, seed=SEED, **options):
    """PRBS7 bits, their start times and the pwl texts of both sides of the source."""
    return pattern_source(prbs7(count, seed), amplitude_mvppd, **options)


def write_nrz_source(path, count, amplitude_mvppd, positive_node="tiap", negative_node="tian", **options):
    """Write two ngspice voltage sources (to ground) for an .include and return (bits, starts).

    The 50 ohm source resistors belong to the deck.
    """
    source = nrz_source(count, amplitude_mvppd, **options)
    write_sources(path, source, positive_node, negative_node)
    return source.bits, source.starts


def write_pattern_source(path, bits, amplitude_mvppd, positive_node="tiap", negative_node="tian", **options):
    """write_nrz_source for a given list of bits in place of PRBS7; returns the bits' start times."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise ValueError("a pattern needs one or more bits of 0 or 1")
    source = pattern_source(bits, amplitude_mvppd, **options)
    write_sources(path, source, positive_node, negative_node)
    return source.starts


def write_sources(path, source, positive_node, negative_node):
    with open(path, "w") as handle:
        handle.write(f"v{positive_node} {positive_node} 0 {source.positive}\n")
        handle.write(f"v{negative_node} {negative_node} 0 {source.negative}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tools.prbs",
        description="Write a PRBS7 NRZ differential source (open-circuit EMF, 50 ohm a side in the deck) as an ngspice include.",
    )
    parser.add_argument("--out", required=True, help="include file to write")
    parser.add_argument("--bits", type=int, required=True, help="number of bits after the lead-in")
    parser.add_argument("--mvppd", type=float, required=True, help="amplitude delivered into a matched 100 ohm load, mVppd")
    parser.add_argument("--positive", default="tiap", help="node of the positive side (source vNODE to ground)")
    parser.add_argument("--negative", default="tian", help="node of the negative side")
    parser.add_argument("--seed", type=lambda text: int(text, 0), default=SEED, help="non-zero 7-bit seed (default 0x7f)")
    parser.add_argument("--lead-in-ns", type=float, default=LEAD_IN * 1e9, help="zero differential before the first bit, ns (default 2)")
    args = parser.parse_args(argv)

    if args.bits < 1 or args.mvppd <= 0:
        parser.error("--bits and --mvppd must be positive")
    try:
        bits, starts = write_nrz_source(
            args.out, args.bits, args.mvppd, args.positive, args.negative,
            seed=args.seed, lead_in=args.lead_in_ns * 1e-9,
        )
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"first_bit_ns = {starts[0] * 1e9:.6g}")
    print(f"last_bit_end_ns = {(starts[-1] + 1 / BIT_RATE) * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

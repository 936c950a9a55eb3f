# ------------------------------------------------------------------------------
# readout.py    samples of the channel and their nominal transfer
# ------------------------------------------------------------------------------
"""One sample per falling edge of valid, with the input level of its frame.

Stepped benches change the input just after the frame boundaries, so each
counted frame holds one level. The share of the previous level that a frame
takes in before its bank swaps is the same for every level after an equal step.
"""

import dataclasses

from . import waveform

# ==============================================================================
# Channel constants
# ==============================================================================

FRAME         = 1e-6                     # s
STATE         = FRAME / 16
READ_DELAY    = 8 * STATE                # frame start to valid falling
C_BANK        = 1.6735e-12               # F, bank and range-1 bus at tt (cint_tb, extracted core)
V_RESET       = 2.45                     # V
FULL_SCALE    = 0.60                     # V, vrst - vthr
WEIGHTS       = (27 / 40, 9 / 40, 3 / 40, 1 / 40)
BOUNDARIES    = (1.48e-6, 4.44e-6, 13.3e-6)
PEDESTAL      = 90e-9                    # A, bias sink plus 0.3 V on 10 MOhm
GRAY_TO_RANGE = {(0, 0): 1, (0, 1): 2, (1, 1): 3, (1, 0): 4}
EDGE_SLACK    = 20e-9                    # s, source and clock edges
SAMPLE_LEAD   = 2e-9                     # s, out is read this long before valid falls
HELD_READ     = 0.1e-6                   # s after a frame's end, in state 1, before the mux connects
LEAD          = 0.1e-6                   # s, a step this close to a frame boundary belongs to that frame
CAL_CHARGE    = 0.5e-12                  # C, 1 uA for 0.5 us into the bench's bank-size cap_cmim
CAL_AT        = 0.7e-6                   # s, when the bench's cap_cmim holds that charge
C_CAL_TT      = 1.6318e-12               # F, that cap_cmim at tt, 32.93 um square by the kit's model card
C_BUS         = 37.7e-15                 # F, range-1 bus at tt from its share at the swap (cint_tb, extracted core)


@dataclasses.dataclass
class Sample:
    time: float          # valid falling edge
    out: float           # V at that edge
    range: int           # 1 to 4, from the Gray code
    start: float         # integration window
    current: float       # input level in the middle of the window, A


def decode(code1, code0):
    """Range 1 to 4 from the Gray-coded pins (code1 is the upper bit)."""
    return GRAY_TO_RANGE[(int(code1), int(code0))]


def logic(volts, supply):
    """A logic level from a voltage, refusing one between the rails."""
    if volts < 0.3 * supply:
        return 0
    if volts > 0.7 * supply:
        return 1
    raise waveform.BadWaveform(f"logic level {volts:.3f} V lies between the rails of {supply:.2f} V")


def samples(table, supply):
    """Every sample that the ADC takes (valid falling), oldest first."""
    time = table["time"]
    found = []
    for edge in waveform.crossings(time, table["v(valid)"], supply / 2, rising=False):
        start = edge - READ_DELAY - FRAME
        if start < time[0]:
            continue
        code1 = logic(waveform.value_at(time, table["v(code1)"], edge), supply)
        code0 = logic(waveform.value_at(time, table["v(code0)"], edge), supply)
        # the ADC's switch opens on the falling edge, so its kick is not part of the sample
        volts = waveform.value_at(time, table["v(out)"], edge - SAMPLE_LEAD)
        found.append(Sample(edge, volts, decode(code1, code0),
                            start, waveform.value_at(time, table["i(vsense)"], start + FRAME / 2)))
    return found


def steps(time, current, grid=1e-9):
    """Instants where the input starts to move to a new level."""
    found, moving = [], False
    instant, previous = time[0], waveform.value_at(time, current, time[0])
    while instant + grid <= time[-1]:
        instant += grid
        value = waveform.value_at(time, current, instant)
        change = abs(value - previous) > max(0.2e-9, 1e-4 * abs(previous))
        if change and not moving:
            found.append(instant - grid)
        moving, previous = change, value
    return found


def directions(time, current, edges):
    """+1 for each step that rises and -1 for each that falls."""
    found = []
    for edge in edges:
        before = waveform.value_at(time, current, edge)
        after = waveform.value_at(time, current, min(time[-1], edge + 3 * EDGE_SLACK))
        found.append(1 if after > before else -1)
    return found


def counted(sample, rises, falls, end):
    """Whether a sample's frame held one level, after a full frame of recovery from any fall.

    A step within LEAD of the frame's start belongs to the frame. A rise needs
    no settling frame, because the input node returns the charge that it
    borrowed within the frame; a fall is followed by one frame that is not counted.
    """
    start, stop = sample.start, sample.start + FRAME
    if stop > end:
        return False
    if any(start + LEAD < edge < stop - EDGE_SLACK for edge in rises + falls):
        return False
    return not any(start - FRAME + LEAD < edge <= start + LEAD for edge in falls)


def held_side(table, instant, supply):
    """The bank held at an instant, "a" or "b"; bank high means bank A is held."""
    return "a" if logic(waveform.value_at(table["time"], table["v(xchan.bank)"], instant), supply) else "b"


def held_bank(table, number, instant, supply):
    """Voltage of a range's held bank at an instant."""
    side = held_side(table, instant, supply)
    return waveform.value_at(table["time"], table[f"v(xchan.h{number}{side})"], instant)


def held_after(table, number, sample, supply):
    """A range's held bank once the sample's frame has ended, as the comparators see it."""
    return held_bank(table, number, sample.start + FRAME + HELD_READ, supply)


def previous_level(table, sample):
    """Input level in the middle of the frame before the sample's own."""
    time = table["time"]
    if sample.start - FRAME / 2 < time[0]:
        raise waveform.BadWaveform(f"the frame before the sample at {sample.time:.4g} s lies outside the record")
    return waveform.value_at(time, table["i(vsense)"], sample.start - FRAME / 2)


def expected_range(current):
    """The range that a current belongs to at the nominal boundaries."""
    return 1 + sum(current >= boundary for boundary in BOUNDARIES)


def near_boundary(current, share=0.10):
    """The ranges that pass for a current within share of a nominal boundary."""
    ranges = {expected_range(current)}
    for index, boundary in enumerate(BOUNDARIES):
        if abs(current - boundary) <= share * boundary:
            ranges |= {index + 1, index + 2}
    return ranges


def nominal_out(current, range_number, capacitance=C_BANK):
    """Mantissa of the nominal transfer for a range, with the bank's whole capacitance."""
    return V_RESET - WEIGHTS[range_number - 1] * (current + PEDESTAL) * FRAME / capacitance


def capacitance(table):
    """Whole bank capacitance at the bench's corner.

    The bench charges a lone cap_cmim of the bank's size with CAL_CHARGE; the
    bus and switch share of the capacitance is taken as at the typical corner.
    """
    volts = waveform.value_at(table["time"], table["v(cal)"], CAL_AT)
    if not 0.05 < volts < 1.0:
        raise waveform.BadWaveform(f"the calibration cap_cmim holds {volts:.4f} V, not a bank's 0.3 V")
    return CAL_CHARGE / volts + (C_BANK - C_CAL_TT)


@dataclasses.dataclass
class Record:
    """The counted samples of a stepped bench and the stretches of its input."""

    samples: list        # settled samples, oldest first
    spans: list          # (start, stop) of each stretch of constant input
    means: list          # mean input of each stretch, A

    def stretch_of(self, sample):
        return max(index for index, (start, _) in enumerate(self.spans) if start <= sample.start + LEAD)


def record(table):
    """Counted samples of a bench whose input steps between constant levels, one frame or more a level."""
    time = table["time"]
    supply = max(table["v(vddd)"])
    edges = steps(time, table["i(vsense)"])
    signs = directions(time, table["i(vsense)"], edges)
    rises = [edge for edge, sign in zip(edges, signs) if sign > 0]
    falls = [edge for edge, sign in zip(edges, signs) if sign < 0]
    bounds = [time[0], *edges, time[-1]]
    spans = [(start, stop) for start, stop in zip(bounds, bounds[1:]) if stop > start]
    means = [waveform.mean_over(time, table["i(vsense)"], start, stop) for start, stop in spans]
    kept = [sample for sample in samples(table, supply) if counted(sample, rises, falls, time[-1])]
    return Record(kept, spans, means)


def by_range(samples_list, least):
    """{range: [(current, out), ...]} with at least `least` points in each of the four ranges."""
    groups = {number: [] for number in (1, 2, 3, 4)}
    for sample in samples_list:
        groups[sample.range].append((sample.current, sample.out))
    short = [number for number, points in groups.items() if len(points) < least]
    if short:
        raise waveform.BadWaveform(f"range {', '.join(map(str, short))} has fewer than {least} settled samples")
    return groups


def line_fit(points):
    """Least-squares slope and offset of (x, y) points."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise waveform.BadWaveform("all points of a fit lie at one input")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return slope, mean_y - slope * mean_x

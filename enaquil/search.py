"""Threshold search over the two CDS banks, one probe a period.

A bank's decision is read before its next jot falls, so each bank's search is adaptive. It probes 0 and
340 uV (and -340 or +680 uV when both agree), starts from the zero of the pre-latch differential between
them, and widens and bisects until its own decisions bracket 5.3 uV or less, or a finer resolution where
one is asked for. A bracket that can't be made is a failure, never a threshold.
"""

import math
from dataclasses import dataclass
from typing import NamedTuple

WINDOW_LOW_UV = 0.0
WINDOW_HIGH_UV = 340.0
BELOW_WINDOW_UV = -340.0
ABOVE_WINDOW_UV = 680.0

# 340 uV / 2**6, the old bisection's end
RESOLUTION_UV = 340.0 / 2**6
CONFIRM_UV = 5.2

# Spread of the latch's own offset about the estimate, as the scale of a Cauchy prior. Its long tails
# make the search double its steps far from the estimate and bisect close to it.
LATCH_SPREAD_UV = 10.0
BANK_MARGIN_UV = 3.0

MAX_PROBES = 16
MAX_PERIODS = 2 * MAX_PROBES + 2


class SearchError(Exception):
    pass


class ProbeError(SearchError):
    """The channel answered with something that is not a decision, so nothing was measured."""


class Decision(NamedTuple):
    bit: int
    prelatch_v: float


@dataclass(frozen=True)
class BankThreshold:
    threshold_uv: float
    in_window: bool
    probes: tuple
    estimate_uv: float
    crossing_uv: float


@dataclass(frozen=True)
class Threshold:
    bank_a: BankThreshold
    bank_b: BankThreshold
    periods: int

    @property
    def threshold_uv(self):
        return (self.bank_a.threshold_uv + self.bank_b.threshold_uv) / 2

    @property
    def in_window(self):
        return int(self.bank_a.in_window and self.bank_b.in_window)


def prelatch_zero(low, high):
    """Step in uV where a line through two (step_uv, prelatch_v) points crosses zero, None if it falls."""
    (step_low, value_low), (step_high, value_high) = low, high
    slope = (value_high - value_low) / (step_high - step_low)
    if not slope > 0:
        return None
    return step_low - value_low / slope


class Latch:
    """Pre-latch levels that decided 0 and 1, over both banks.

    Both banks feed the same preamplifiers and StrongARM, so one decision level in pre-latch volts should
    hold for both. The search only places probes with it. When the two banks disagree it is dropped.
    """

    def __init__(self):
        self.low_v = -math.inf
        self.high_v = math.inf
        self.consistent = True

    def add(self, decision):
        if decision.bit:
            self.high_v = min(self.high_v, decision.prelatch_v)
        else:
            self.low_v = max(self.low_v, decision.prelatch_v)
        if self.low_v >= self.high_v:
            self.consistent = False


def _cauchy_cdf(x, centre):
    return 0.5 + math.atan((x - centre) / LATCH_SPREAD_UV) / math.pi


def _cauchy_median(low, high, centre):
    """Median of the prior about centre, cut to (low, high)."""
    middle = (_cauchy_cdf(low, centre) + _cauchy_cdf(high, centre)) / 2
    step = centre + LATCH_SPREAD_UV * math.tan(math.pi * (middle - 0.5))
    return min(max(step, low), high)


class BankSearch:
    """Search of one bank, fed one decision at a time."""

    def __init__(self, bank, latch, resolution_uv=RESOLUTION_UV, max_probes=MAX_PROBES):
        self.bank = bank
        self.latch = latch
        self.resolution_uv = resolution_uv
        self.confirm_uv = CONFIRM_UV * resolution_uv / RESOLUTION_UV
        self.max_probes = max_probes
        self.probes = []
        self.low = None
        self.high = None
        self.in_window = None
        self.line = None
        self.estimate = None
        self.centre = None

    # bracket

    def record(self, step, decision):
        self.probes.append((step, decision))
        self.latch.add(decision)
        if decision.bit and (self.high is None or step < self.high):
            self.high = step
        if not decision.bit and (self.low is None or step > self.low):
            self.low = step
        if self.low is not None and self.high is not None and self.low >= self.high:
            raise SearchError(
                f"bank {self.bank} decides 0 at {self.low:g} uV and 1 at {self.high:g} uV, not monotonic"
            )
        if len(self.probes) == 2:
            self._window()
        elif len(self.probes) == 3 and not self.in_window:
            self._extension()

    def _window(self):
        (_, low), (_, high) = self.probes
        self.in_window = low.bit == 0 and high.bit == 1
        zero = prelatch_zero((WINDOW_LOW_UV, low.prelatch_v), (WINDOW_HIGH_UV, high.prelatch_v))
        if zero is None and self.in_window:
            raise SearchError(
                f"bank {self.bank}: the pre-latch differential does not rise from {WINDOW_LOW_UV:g} to "
                f"{WINDOW_HIGH_UV:g} uV, though the decisions do"
            )
        if zero is not None:
            slope = (high.prelatch_v - low.prelatch_v) / (WINDOW_HIGH_UV - WINDOW_LOW_UV)
            self.line = (low.prelatch_v - slope * WINDOW_LOW_UV, slope)
        self.estimate = zero

    def _extension(self):
        step, decision = self.probes[2]
        wanted = 0 if step < WINDOW_LOW_UV else 1
        if decision.bit != wanted:
            raise SearchError(f"bank {self.bank} decides {decision.bit} at {step:g} uV, no crossing found")

    @property
    def finished(self):
        return self.low is not None and self.high is not None and self.high - self.low <= self.resolution_uv

    def threshold(self):
        prelatch = {step: decision.prelatch_v for step, decision in self.probes}
        crossing = prelatch_zero((self.low, prelatch[self.low]), (self.high, prelatch[self.high]))
        return BankThreshold(
            (self.low + self.high) / 2,
            self.in_window,
            tuple((step, decision.bit) for step, decision in self.probes),
            math.nan if self.estimate is None else self.estimate,
            math.nan if crossing is None else crossing,
        )

    # next probe

    def step_of(self, prelatch_v):
        intercept, slope = self.line
        return (prelatch_v - intercept) / slope

    def prelatch_of(self, step):
        intercept, slope = self.line
        return intercept + slope * step

    def next_step(self, pending=None):
        """Step of this bank's next jot, or None when its bracket is made.

        pending is the other bank's undecided probe as a pre-latch level, or None.
        """
        if len(self.probes) >= self.max_probes and not self.finished:
            raise SearchError(
                f"bank {self.bank}: no {self.resolution_uv:.1f} uV bracket after {self.max_probes} probes"
            )
        if len(self.probes) < 2:
            return (WINDOW_LOW_UV, WINDOW_HIGH_UV)[len(self.probes)]
        if len(self.probes) == 2 and not self.in_window:
            return BELOW_WINDOW_UV if self.probes[0][1].bit else ABOVE_WINDOW_UV
        if self.finished:
            return None

        # The other bank's decisions narrow the span with a margin for the offset between the banks.
        low, high = self.low, self.high
        if self.line is not None and self.latch.consistent:
            model_low = max(low, self.step_of(self.latch.low_v) - BANK_MARGIN_UV)
            model_high = min(high, self.step_of(self.latch.high_v) + BANK_MARGIN_UV)
            if model_low < model_high:
                low, high = model_low, model_high

        # A pre-latch line that does not rise (a railed preamp outside the window) gives no estimate.
        if self.centre is None:
            self.centre = (low + high) / 2 if self.line is None else min(max(self.step_of(0.0), low), high)

        # the estimate first, then a confirming step from it towards the crossing
        adaptive = len(self.probes) - (2 if self.in_window else 3)
        if adaptive == 0 and low < self.centre < high:
            return self._inside(self.centre)
        if self.low == self.centre and high > self.centre + self.confirm_uv:
            return self._inside(self.centre + self.confirm_uv)
        if self.high == self.centre and low < self.centre - self.confirm_uv:
            return self._inside(self.centre - self.confirm_uv)

        if high - low <= self.resolution_uv:
            return self._closing(low, high)

        # widen and bisect, beside the other bank's probe where it splits the same span
        if pending is not None and self.line is not None:
            other = self.step_of(pending)
            if low < other < high:
                below = _cauchy_cdf(other, self.centre) - _cauchy_cdf(low, self.centre)
                above = _cauchy_cdf(high, self.centre) - _cauchy_cdf(other, self.centre)
                low, high = (low, other) if below >= above else (other, high)
        return self._inside(_cauchy_median(low, high, self.centre))

    def _closing(self, low, high):
        """Probe towards two own decisions a confirming step apart that hold (low, high)."""
        if self.low >= high - self.confirm_uv:
            return self._inside(self.low + self.confirm_uv)
        if self.high <= low + self.confirm_uv:
            return self._inside(self.high - self.confirm_uv)
        return self._inside(high - self.confirm_uv)

    def _inside(self, step):
        """Keep a probe a quarter of the resolution inside the bracket, so that every decision narrows it."""
        margin = self.resolution_uv / 4
        return min(max(step, self.low + margin), self.high - margin)


def checked_decision(bank, step, answer):
    try:
        bit, prelatch_v = answer
    except (TypeError, ValueError):
        raise ProbeError(f"bank {bank}: {answer!r} at {step:g} uV is not a decision") from None
    if bit not in (0, 1):
        raise ProbeError(f"bank {bank}: decision {bit!r} at {step:g} uV is neither 0 nor 1")
    if isinstance(prelatch_v, bool) or not isinstance(prelatch_v, (int, float)):
        raise ProbeError(f"bank {bank}: pre-latch value {prelatch_v!r} at {step:g} uV is not a number")
    if not math.isfinite(prelatch_v):
        raise ProbeError(f"bank {bank}: pre-latch value {prelatch_v!r} at {step:g} uV is not finite")
    return Decision(int(bit), float(prelatch_v))


def bank_of(period):
    return "a" if period % 2 == 0 else "b"


def find_threshold(channel, max_periods=MAX_PERIODS, resolution_uv=RESOLUTION_UV, max_probes=MAX_PROBES):
    """Run both banks' searches on a channel, period by period.

    channel.run_to(period) simulates up to the DOUT read in that period, channel.set_step(step_uv) sets
    the jot step of the same period, and channel.decision(period) returns (bit, pre-latch differential in
    V) of the jot of period, once run_to has reached two periods after it.
    """
    latch = Latch()
    searches = {bank: BankSearch(bank, latch, resolution_uv, max_probes) for bank in ("a", "b")}
    probes = {}

    for period in range(max_periods):
        channel.run_to(period)

        decided = period - 2
        if decided in probes:
            step = probes.pop(decided)
            bank = bank_of(decided)
            searches[bank].record(step, checked_decision(bank, step, channel.decision(decided)))

        if not probes and all(search.finished for search in searches.values()):
            return Threshold(searches["a"].threshold(), searches["b"].threshold(), period)

        # The first jot of each bank starts from the operating point and reads a few uV off. The window
        # probes take those periods anyway, since they decide far from the threshold and the estimate
        # only places the first probe.
        other = probes.get(period - 1)
        other_search = searches[bank_of(period - 1)]
        pending = None
        if other is not None and other_search.line is not None:
            pending = other_search.prelatch_of(other)
        step = searches[bank_of(period)].next_step(pending)
        if step is not None:
            probes[period] = step
        channel.set_step(0.0 if step is None else step)

    raise SearchError(f"no bracket in both banks within {max_periods} periods")

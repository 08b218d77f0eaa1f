"""Threshold search over the two CDS banks.

Each bank gets its own search because a decision arrives two periods after its jot, so the two can share
every transient. A search first probes 0 and 340 uV, extends the bracket to -340 or +680 uV when both
probes agree, and then bisects inside it. A bracket that can't be made is a failure, never a threshold.
"""

from dataclasses import dataclass

WINDOW_LOW_UV = 0.0
WINDOW_HIGH_UV = 340.0
BELOW_WINDOW_UV = -340.0
ABOVE_WINDOW_UV = 680.0

# 340 uV / 2**6 leaves a bracket of 5.3 uV
BISECTION_STEPS = 6


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class BankThreshold:
    threshold_uv: float
    in_window: bool
    probes: tuple


@dataclass(frozen=True)
class Threshold:
    bank_a: BankThreshold
    bank_b: BankThreshold

    @property
    def threshold_uv(self):
        return (self.bank_a.threshold_uv + self.bank_b.threshold_uv) / 2

    @property
    def in_window(self):
        return int(self.bank_a.in_window and self.bank_b.in_window)


def _bank_search(bank, bisection_steps):
    probes = []

    def record(steps, bits):
        probes.extend(zip(steps, bits))
        return bits

    low_bit, high_bit = record([WINDOW_LOW_UV, WINDOW_HIGH_UV], (yield [WINDOW_LOW_UV, WINDOW_HIGH_UV]))
    in_window = low_bit == 0 and high_bit == 1

    # bracket
    if in_window:
        low, high = WINDOW_LOW_UV, WINDOW_HIGH_UV
    elif low_bit == 1 and high_bit == 1:
        (bit,) = record([BELOW_WINDOW_UV], (yield [BELOW_WINDOW_UV]))
        if bit != 0:
            raise SearchError(f"bank {bank} decides 1 at {BELOW_WINDOW_UV:g} uV, no crossing found")
        low, high = BELOW_WINDOW_UV, WINDOW_LOW_UV
    elif low_bit == 0 and high_bit == 0:
        (bit,) = record([ABOVE_WINDOW_UV], (yield [ABOVE_WINDOW_UV]))
        if bit != 1:
            raise SearchError(f"bank {bank} decides 0 at {ABOVE_WINDOW_UV:g} uV, no crossing found")
        low, high = WINDOW_HIGH_UV, ABOVE_WINDOW_UV
    else:
        raise SearchError(
            f"bank {bank} decides 1 at {WINDOW_LOW_UV:g} uV and 0 at {WINDOW_HIGH_UV:g} uV, not monotonic"
        )

    # bisection, low always decides 0 and high 1
    for _ in range(bisection_steps):
        middle = (low + high) / 2
        (bit,) = record([middle], (yield [middle]))
        if bit:
            high = middle
        else:
            low = middle

    return BankThreshold((low + high) / 2, in_window, tuple(probes))


def _checked_bits(bank, steps, bits):
    bits = list(bits)
    if len(bits) != len(steps):
        raise SearchError(f"bank {bank}: {len(steps)} probes gave {len(bits)} decisions")
    for bit in bits:
        if bit not in (0, 1):
            raise SearchError(f"bank {bank}: decision {bit!r} is neither 0 nor 1")
    return [int(bit) for bit in bits]


def find_threshold(probe, bisection_steps=BISECTION_STEPS):
    """Run both banks' searches through probe(steps_a, steps_b) -> (bits_a, bits_b), steps in uV.

    Each call carries the next steps of both banks, and a bank that has finished gets an empty list.
    """
    searches = {"a": _bank_search("a", bisection_steps), "b": _bank_search("b", bisection_steps)}
    pending = {bank: next(search) for bank, search in searches.items()}
    results = {}

    while pending:
        steps_a, steps_b = pending.get("a", []), pending.get("b", [])
        bits_a, bits_b = probe(list(steps_a), list(steps_b))
        answers = {"a": _checked_bits("a", steps_a, bits_a), "b": _checked_bits("b", steps_b, bits_b)}

        for bank in list(pending):
            try:
                pending[bank] = searches[bank].send(answers[bank])
            except StopIteration as done:
                results[bank] = done.value
                del pending[bank]

    return Threshold(results["a"], results["b"])

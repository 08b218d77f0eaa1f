from enaquil.search import bank_of

GAIN_V_PER_UV = 1.2e-4


class Channel:
    """Synthetic channel that keeps to the period order of the real one.

    A bank's pre-latch differential is a line through zero at its threshold plus the latch offset, and the
    latch decides 1 above the offset, so the estimate misses the offset as it does on the StrongARM.
    """

    def __init__(self, threshold_a, threshold_b=None, latch_offset_uv=0.0, rule=None, prelatch=None):
        self.thresholds = {"a": threshold_a, "b": threshold_a if threshold_b is None else threshold_b}
        self.latch_offset_uv = latch_offset_uv
        self.rule = rule
        self.prelatch = prelatch
        self.steps = {}
        self.period = -1

    def run_to(self, period):
        assert period == self.period + 1
        assert self.period < 0 or self.period in self.steps
        self.period = period

    def set_step(self, step_uv):
        assert self.period not in self.steps
        self.steps[self.period] = step_uv

    def decision(self, period):
        assert self.period >= period + 2
        step = self.steps[period]
        bank = bank_of(period)
        offset = self.latch_offset_uv * GAIN_V_PER_UV
        prelatch = GAIN_V_PER_UV * (step - self.thresholds[bank]) + offset
        bit = int(prelatch > offset) if self.rule is None else self.rule(bank, step)
        if self.prelatch is not None:
            prelatch = self.prelatch(bank, step, prelatch)
        return bit, prelatch

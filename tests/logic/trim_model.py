"""Successive-approximation trim search of the five bits, as the logic runs it."""

import random

BITS = 5
SETTLE_CLOCKS = 16

# the start clock, then each bit's settling wait and strobe
SEARCH_CLOCKS = 1 + BITS * (SETTLE_CLOCKS + 1)


def search(decide):
    """Final code, trying each bit from the top; decide(code) is cmp_out, 1 clears the bit."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if not decide(trial):
            code = trial
    return code


def replay(decisions):
    """Final code that a list of cmp_out values, one per strobe, gives."""
    answers = iter(decisions)
    return search(lambda code: next(answers))


class Comparator:
    """vreg against vref_test, with vreg in steps of one code.

    threshold is the code (fractional) at which vreg crosses vref_test, so cmp_out is 1
    above it. Within noise_band codes of the threshold the answer is a coin toss.
    """

    def __init__(self, threshold, noise_band=0.0, seed=1):
        self.threshold = threshold
        self.noise_band = noise_band
        self.random = random.Random(seed)

    def decide(self, code):
        distance = code - self.threshold
        if abs(distance) < self.noise_band:
            return self.random.random() < 0.5
        return distance > 0

    def clean(self):
        """Code that a noise-free comparator at the same threshold gives."""
        return search(lambda code: code > self.threshold)

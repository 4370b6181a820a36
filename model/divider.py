"""Divider word: MASH 1-1 on 24 bits and the spread triangle, both stepped by the loop."""

FRACTION_BITS = 24
FRACTION_ONE = 1 << FRACTION_BITS
FRACTION_TOP = FRACTION_ONE - 1

SPREAD_INTEGER = 13
SPREAD_STEP = 587
SPREAD_HALF = 2000
SPREAD_BOTTOM = FRACTION_TOP - SPREAD_HALF * SPREAD_STEP

# output over reference at the middle of the triangle
SPREAD_CENTRE = 2 * (SPREAD_INTEGER + (SPREAD_BOTTOM + FRACTION_TOP) / 2 / FRACTION_ONE)

# the divider counts 12 to 16
MODULUS_LOW = 12
MODULUS_HIGH = 16


class Mash:
    """Integer plus the carries c1 + c2 - c2 delayed, clocked once per fb edge.

    It never saturates, so a word that needs a modulus outside 12 to 16 reaches the loop, which refuses it.
    """

    def __init__(self):
        self.accumulator1 = 0
        self.accumulator2 = 0
        self.carry2_delayed = 0

    def next(self, integer, fraction):
        modulus, state = self.following(integer, fraction)
        self.accumulator1, self.accumulator2, self.carry2_delayed = state
        return modulus

    def following(self, integer, fraction):
        """The next modulus and the state after it, leaving the MASH as it is."""
        sum1 = self.accumulator1 + fraction
        carry1, sum1 = sum1 >> FRACTION_BITS, sum1 & FRACTION_TOP
        sum2 = self.accumulator2 + sum1
        carry2, sum2 = sum2 >> FRACTION_BITS, sum2 & FRACTION_TOP
        return integer + carry1 + carry2 - self.carry2_delayed, (sum1, sum2, carry2)


class Triangle:
    """Fraction word of the down-spread, one step of 587 LSB a reference cycle."""

    def __init__(self, position=SPREAD_HALF):
        self.position = position % (2 * SPREAD_HALF)

    @property
    def fraction(self):
        rise = self.position if self.position <= SPREAD_HALF else 2 * SPREAD_HALF - self.position
        return SPREAD_BOTTOM + SPREAD_STEP * rise

    def advance(self):
        self.position = (self.position + 1) % (2 * SPREAD_HALF)

"""Z-domain reference of the fourth-order low-deviation modulator."""

from fractions import Fraction
from operator import mul

import numpy as np

# Coefficients and word widths
K1 = Fraction(3, 16)
K2 = Fraction(1, 2)
WORD_BITS = 20
LSB_BITS = 24

# Polynomials are coefficient lists in powers of z^-1, constant term first.


def polynomial_add(a, b):
    length = max(len(a), len(b))
    a = list(a) + [0] * (length - len(a))
    b = list(b) + [0] * (length - len(b))
    return [x + y for x, y in zip(a, b)]


def polynomial_multiply(a, b):
    product = [Fraction(0)] * (len(a) + len(b) - 1)
    for i, x in enumerate(a):
        for j, y in enumerate(b):
            product[i + j] += x * y
    return product


def polynomial_scale(a, factor):
    return [factor * x for x in a]


def polynomial_power(a, exponent):
    result = [Fraction(1)]
    for _ in range(exponent):
        result = polynomial_multiply(result, a)
    return result


def trim(a):
    a = list(a)
    while len(a) > 1 and a[-1] == 0:
        a.pop()
    return a


# Section 3 of Musch and Schiek, "A Fractional Ramp Generator with Improved
# Linearity and Phase-Noise Performance for the Use in Heterodyne Measurement
# Systems", equations 4 to 9.

DELAY = [Fraction(0), Fraction(1)]
D = [Fraction(1), Fraction(-1)]


def denominator(k1=K1, k2=K2):
    """V(z), equation 6."""
    terms = [
        polynomial_scale(polynomial_power(D, 3), k2),
        polynomial_scale(polynomial_power(D, 2), 1 - 2 * k2 + k1),
        polynomial_scale(D, k2 - 2 * k1),
        [k1],
    ]
    total = [Fraction(0)]
    for term in terms:
        total = polynomial_add(total, term)
    return trim(total)


V = denominator()
D4 = polynomial_power(D, 4)


def noise_transfer():
    """Numerator and denominator of NTF = D^4 / V."""
    return D4, V


def signal_transfer():
    """Numerator and denominator from the word to N, input FIR V(z) included."""
    return trim(polynomial_multiply(DELAY, V)), V


def roots_in_z(polynomial):
    """Roots in z of a polynomial written in powers of z^-1."""
    coefficients = [float(c) for c in trim(polynomial)]
    return np.roots(coefficients)


def poles():
    return roots_in_z(V)


def impulse_response(numerator, denominator_polynomial, length):
    """Exact series of numerator / denominator, which must start with 1."""
    assert denominator_polynomial[0] == 1
    response = []
    for n in range(length):
        value = Fraction(numerator[n]) if n < len(numerator) else Fraction(0)
        for k in range(1, min(n, len(denominator_polynomial) - 1) + 1):
            value -= denominator_polynomial[k] * response[n - k]
        response.append(value)
    return response


def integer_coefficients(polynomial, bits):
    scaled = [c * (1 << bits) for c in polynomial]
    if any(Fraction(c).denominator != 1 for c in scaled):
        raise ValueError(f"coefficients are not multiples of 2^-{bits}")
    return [int(c) for c in scaled]


class ModulatorCore:
    """Equation 5 with the input FIR, V N = z^-1 V F + D^4 n_q, solved sample by sample.

    Every quantity is an integer count of 2^-24 (LSB), so the arithmetic is exact.
    The quantiser takes the floor of its input, and n_q lies in (-1, 0].
    """

    def __init__(self, k1=K1, k2=K2):
        v = denominator(k1, k2)
        self.output_taps = integer_coefficients(v, LSB_BITS)
        self.input_taps = integer_coefficients(v, LSB_BITS - WORD_BITS)
        self.noise_taps = integer_coefficients(D4, 0)
        self.output_feedback = self.output_taps[1:]
        self.noise_feedback = self.noise_taps[1:]
        self.clear()

    def clear(self):
        self.words = [0] * len(self.input_taps)
        self.outputs = [0] * (len(self.output_taps) - 1)
        self.noise = [0] * (len(self.noise_taps) - 1)

    def quantiser_input(self):
        """Quantiser input in LSB, from the past samples alone."""
        signal = sum(map(mul, self.input_taps, self.words))
        feedback = sum(map(mul, self.output_feedback, self.outputs))
        shaping = sum(map(mul, self.noise_feedback, self.noise))
        return signal - feedback + shaping

    def step(self, word):
        """One clock: the word (count of 2^-20) in, the offset out."""
        total = self.quantiser_input()
        offset = total >> LSB_BITS
        error = (offset << LSB_BITS) - total

        self.words = [word] + self.words[:-1]
        self.outputs = [offset] + self.outputs[:-1]
        self.noise = [error] + self.noise[:-1]
        return offset


class Modulator:
    """The RTL's registers around the core, for a sample-by-sample comparison.

    The word and integer part are registered on every edge and the core works on the
    registered word. Its offset is registered and added to N on the next edge, so a
    fraction reaches N three edges after it is applied. The integer part is delayed to
    match. A zero fraction clears the core on the edge that loads it. After a clear, N is
    the integer word at the input until the integer pipeline has filled (three edges).
    """

    FILL_EDGES = 3

    def __init__(self, k1=K1, k2=K2):
        self.core = ModulatorCore(k1, k2)
        self.clear()

    def clear(self):
        self.core.clear()
        self.word = 0
        self.integer_word = 0
        self.integer_delayed = 0
        self.integer_aligned = 0
        self.offset = 0
        self.filled = 0
        self.n_out = 0

    def held(self, integer):
        """N for an edge that arrives while the clear is held."""
        self.clear()
        self.n_out = integer
        return integer

    def step(self, fraction, integer):
        if self.filled < self.FILL_EDGES:
            self.n_out = integer
            self.filled += 1
        else:
            self.n_out = self.integer_aligned + self.offset

        if fraction == 0:
            self.core.clear()
            self.offset = 0
        else:
            self.offset = self.core.step(self.word)
        self.integer_aligned = self.integer_delayed
        self.integer_delayed = self.integer_word
        self.integer_word = integer
        self.word = fraction
        return self.n_out

    def run(self, fraction, integer, count):
        """N after each of count edges at one word, as count calls of step give it."""
        sequence = []
        core = self.core
        while len(sequence) < count and not (
                fraction and self.filled == self.FILL_EDGES and self.word == fraction
                and self.integer_word == self.integer_delayed == self.integer_aligned == integer
                and all(word == fraction for word in core.words)):
            sequence.append(self.step(fraction, integer))
        left = count - len(sequence)
        if left <= 0:
            return sequence
        if (len(core.output_feedback), len(core.noise_feedback)) != (3, 4):
            return sequence + [self.step(fraction, integer) for _ in range(left)]

        # Steady word: the core's input sum is constant, and the loop below is step()'s
        # arithmetic on named registers, which runs several times faster than the lists.
        signal = sum(core.input_taps) * fraction
        f1, f2, f3 = core.output_feedback
        g1, g2, g3, g4 = core.noise_feedback
        o1, o2, o3 = core.outputs
        e1, e2, e3, e4 = core.noise
        offset = self.offset
        append = sequence.append
        for _ in range(left):
            append(integer + offset)
            total = signal - (f1 * o1 + f2 * o2 + f3 * o3) + (g1 * e1 + g2 * e2 + g3 * e3 + g4 * e4)
            offset = total >> LSB_BITS
            e1, e2, e3, e4 = (offset << LSB_BITS) - total, e1, e2, e3
            o1, o2, o3 = offset, o1, o2
        core.outputs = [o1, o2, o3]
        core.noise = [e1, e2, e3, e4]
        self.offset = offset
        self.n_out = sequence[-1]
        return sequence


CLEAR = "clear"
HELD = "held"


def simulate(stimulus):
    """N after every edge, for records (fraction, integer), CLEAR, or (HELD, integer) for an
    edge while the clear is held."""
    modulator = Modulator()
    sequence = []
    for record in stimulus:
        if record == CLEAR:
            modulator.clear()
        elif record[0] == HELD:
            sequence.append(modulator.held(record[1]))
        else:
            sequence.append(modulator.step(*record))
    return sequence


def word_for_mean(mean):
    """Integer part and 20-bit fraction for a mean division ratio."""
    scaled = round(Fraction(mean) * (1 << WORD_BITS))
    return scaled >> WORD_BITS, scaled & ((1 << WORD_BITS) - 1)


def constant(mean, cycles):
    integer, fraction = word_for_mean(mean)
    return [(fraction, integer)] * cycles


def period(fraction, integer=0, limit=1 << 24):
    """Cycles after which the modulator's state repeats at a constant word."""
    modulator = Modulator()

    # Fill the input registers
    modulator.step(fraction, integer)
    modulator.step(fraction, integer)

    seen = {}
    for n in range(limit):
        state = (tuple(modulator.core.words), tuple(modulator.core.outputs),
                 tuple(modulator.core.noise))
        if state in seen:
            return n - seen[state]
        seen[state] = n
        modulator.step(fraction, integer)
    raise RuntimeError(f"no period within {limit} cycles")

"""Loops that the cocotb bench closes the logic around"""

from tb.standin import CURVES, StandInLoop

DIVIDE = 32
WINDOW = 128
TARGETS = (3.9e9, 4.0e9, 4.1e9)
CORNERS = ("tt", "ss", "ff")


def corner_loop(corner, f_ref, temperature=27.0):
    return StandInLoop(CURVES[corner], temperature=temperature, f_ref=f_ref)


def preset_frequencies(make_loop, settle=150, step=20):
    """Oscillator frequency of every code with vctl held at the preset."""
    loop = make_loop()
    for _ in range(settle):
        loop.cycle(8, 0, True, False)
    frequencies = []
    for code in range(16):
        for _ in range(step):
            loop.cycle(code, 0, True, False)
        frequencies.append(loop.frequency)
    return frequencies


def searched_codes(frequencies, f_ref):
    """Codes that a search can keep: the code counted fast and the one above it slow, within one count."""
    ratio = [frequency / (DIVIDE * f_ref) for frequency in frequencies]
    codes = []
    for code in range(16):
        fast_enough = code == 0 or ratio[code] > (WINDOW - 1) / WINDOW
        next_slow = code == 15 or ratio[code + 1] < 1.0
        if fast_enough and next_slow:
            codes.append(code)
    return codes

"""Loops that the cocotb bench closes the logic around"""

from functools import lru_cache
from pathlib import Path

from tb.standin import CURVES, StandInLoop

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DIVIDE = 32
WINDOW = 128
TARGETS = (3.9e9, 4.0e9, 4.1e9)
CORNERS = ("tt", "ss", "ff")


def case_paths():
    """The model's saved parameters of every corner, or None while the project has none of them."""
    paths = {corner: CASES / f"loop_{corner}.json" for corner in CORNERS}
    present = [path for path in paths.values() if path.exists()]
    if not present:
        return None
    missing = [str(path) for path in paths.values() if not path.exists()]
    if missing:
        raise FileNotFoundError(f"loop parameters missing for some corners: {', '.join(missing)}")
    return paths


def model_temperatures():
    """Search temperatures of the corner cases: both ends on the model, one point on the stand-in."""
    return (-40.0, 125.0) if case_paths() else (27.0,)


@lru_cache(maxsize=None)
def corner_parameters(corner):
    from model.params import LoopParameters

    return LoopParameters.load(case_paths()[corner])


def source():
    """Where the corner cases take their bank tables from, for the bench's log."""
    paths = case_paths()
    if paths is None:
        return "stand-in tables of tb/standin.py, as tests/cases holds no loop parameters"
    return "model loop on " + ", ".join(str(path.relative_to(ROOT)) for path in paths.values())


def case_sources():
    """The run that made each corner's saved parameters, or nothing while there are none."""
    if case_paths() is None:
        return {}
    return {corner: corner_parameters(corner).source for corner in CORNERS}


def stand_in(corner, f_ref, temperature=27.0):
    return StandInLoop(CURVES[corner], temperature=temperature, f_ref=f_ref)


def corner_loop(corner, f_ref, temperature=27.0):
    """The model's loop at this corner where its parameters exist, the stand-in otherwise."""
    if case_paths() is None:
        return stand_in(corner, f_ref, temperature)
    from model.loop import Loop

    return Loop(corner_parameters(corner), temperature, f_ref)


def preset_frequencies(make_loop, settle=300, step=40):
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
    """Codes that a search can keep: the highest code counted fast, with any count within one of 128 read either way."""
    ratio = [frequency / (DIVIDE * f_ref) for frequency in frequencies]
    codes = []
    for code in range(16):
        fast_enough = code == 0 or ratio[code] > (WINDOW - 1) / WINDOW
        next_slow = code == 15 or ratio[code + 1] < (WINDOW + 1) / WINDOW
        if fast_enough and next_slow:
            codes.append(code)
    return codes

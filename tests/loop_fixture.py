# Parameter sets with known answers for the loop tests
import numpy as np

from model import params

GAIN = -250e6
CENTRE = 0.9


SKEWS = [value * 1e-12 for value in (-400, -200, -100, -40) + tuple(range(-30, 31, 2)) + (40, 100, 200, 400)]


def charge_table(scale, mismatch=0.0, gain=1.0, offset=0.0, span=30e-12, trims=params.TRIMS, skews=SKEWS):
    """Charge a cycle of a pump with DC currents scale[trim] (sink) and (1 + mismatch) times that (source).

    Within span of the zero-charge skew offset the charge rises gain times as fast as the DC current.
    """
    table = {"temperatures": list(params.ENDS), "trims": list(trims), "vctl": 0.9,
             "skew_s": [], "charge_c": [], "source_a": [], "sink_a": []}
    for _ in params.ENDS:
        rows = {key: [] for key in ("skew_s", "charge_c", "source_a", "sink_a")}
        for trim in trims:
            sink = scale[params.TRIMS.index(trim)][0]
            source = sink * (1 + mismatch)
            charges = []
            for skew in skews:
                inner = min(max(skew - offset, -span), span)
                outer = skew - offset - inner
                charges.append((gain * inner + outer) * (sink if skew > offset else source))
            rows["skew_s"].append(list(skews))
            rows["charge_c"].append(charges)
            rows["source_a"].append(source)
            rows["sink_a"].append(sink)
        for key, row in rows.items():
            table[key].append(row)
    return table


def synthetic(gain=GAIN, step=40e6, alpha=0.0, tau=0.0, c2=1.9e-12, current=200e-6, mismatch=0.0,
              drift=0.0, levels=True, charge_gain=1.0, charge_offset=0.0, charge_span=30e-12):
    """A loop with straight tuning curves, 4.0 GHz at 0.9 V on code 8, and band steps of step.

    drift moves the whole curve by that many volts per degree, with Vp following it exactly. The
    charge a cycle is the DC current times the skew unless charge_gain or charge_offset say otherwise.
    """
    ends = list(params.ENDS)
    voltage = [CENTRE + drift * (end - 27.0) for end in params.PRESET_TEMPERATURES]
    vctl = np.linspace(0.0, 1.8, 19)
    curves, bank = [], []
    for end in ends:
        shift = drift * (end - 27.0)
        row = []
        for code in params.CODES:
            frequency = 4.0e9 - step * (code - 8) + gain * (vctl - CENTRE - shift)
            curves.append({"code": code, "temperature": end, "vctl": vctl.tolist(),
                           "frequency_hz": frequency.tolist()})
            row.append(4.0e9 - step * (code - 8))
        bank.append(row)
    scale = [[(1 + trim * 0.0625) * current] * 3 for trim in params.TRIMS]
    return params.LoopParameters(
        source="synthetic loop for tests", corner="tt", vdd=1.8, temperature=27.0,
        preset={"temperatures": list(params.PRESET_TEMPERATURES), "voltage": voltage, "resistance_ohm": 400.0,
                "level_low": [v - 0.1 for v in voltage] if levels else None,
                "level_high": [v + 0.15 for v in voltage] if levels else None},
        bank={"temperatures": ends, "frequency_hz": bank},
        curves=curves,
        supply={"temperatures": ends, "hz_per_v": [0.0, 0.0], "code": 8},
        pump={"temperatures": ends, "trims": list(params.TRIMS), "vctl": list(params.PUMP_VOLTAGES),
              "source_a": [[[value * (1 + mismatch) for value in row] for row in scale]] * 2,
              "sink_a": [scale] * 2},
        filter={"r_ohm": 8.5e3, "c1_f": 45e-12, "c2_f": c2},
        node={"temperatures": ends, "vctl": [0.0, 1.8], "capacitance_f": [[0.0, 0.0], [0.0, 0.0]],
              "alpha": [[alpha, alpha], [alpha, alpha]], "tau_s": [[tau, tau], [tau, tau]], "wire_f": 0.0,
              "frequency_hz": 2e6},
        window={"hi_on": 1.3, "hi_off": 1.285, "lo_on": 0.5, "lo_off": 0.515,
                "gain_low_on": CENTRE - 0.1, "gain_low_off": CENTRE - 0.11,
                "gain_high_on": CENTRE + 0.15, "gain_high_off": CENTRE + 0.14},
        charge=charge_table(scale, mismatch, charge_gain, charge_offset, charge_span),
    )

"""Divider range bench's ratio measures"""

from pathlib import Path

import pytest

from deck_run import printed_figures

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tb_div_range.sp"
FREQUENCIES = (3.4e9, 3.835e9, 4.27e9, 4.705e9, 5.14e9)
STOP = 29e-9
EDGE = 20e-12
VDD = 1.8
LEFT_OUT = ("inp", "vcml", "pins", "pin_", "i_cml")


def bench_lines():
    """The bench's parameters, analysis and the measures on its divider outputs."""
    lines = DECK.read_text().splitlines()
    params = [line for line in lines if line.startswith(".param")]
    analysis = [line for line in lines if line.startswith(".tran")]
    measures = [line for line in lines
                if line.startswith(".meas") and not any(word in line for word in LEFT_OUT)]
    if len(analysis) != 1 or len(measures) < 40:
        raise ValueError(f"{DECK} has {len(analysis)} .tran lines and {len(measures)} measures")
    return params, analysis, measures


def toggles(period, late_after=None, late_by=0.0, stop_after=None, extra_after=None):
    """Toggle times of a square wave, with one fault at most."""
    times, time = [], period / 2
    while time < STOP:
        shifted = time + (late_by if late_after is not None and time > late_after else 0.0)
        if stop_after is None or shifted < stop_after:
            times.append(shifted)
        time += period / 2
    if extra_after is not None:
        start = min(time for time in times if time > extra_after) + 100e-12
        times += [start, start + 40e-12]
    return sorted(times)


def pwl(times):
    level, points = 0.0, ["0 0"]
    for time in times:
        points += [f"{time:.6e} {level:g}", f"{time + EDGE:.6e} {VDD - level:g}"]
        level = VDD - level
    return " ".join(points)


def chain(frequency, cml=None, tspc=None):
    """CML and TSPC outputs of one chain, each ideal unless given."""
    period = 1 / frequency
    return (cml or toggles(2 * period)), (tspc or toggles(4 * period))


def run(folder, chains):
    """Figures of the bench's measures on the chains' outputs, 'failed' where a measure found nothing."""
    params, analysis, measures = bench_lines()
    lines = ["* divider range measures on ideal outputs"] + params
    for number, (cml, tspc) in enumerate(chains, 1):
        lines += [f"vcml{number} div2_{number} 0 pwl({pwl(cml)})", f"rcml{number} div2_{number} 0 1k",
                  f"vtspc{number} div4_{number} 0 pwl({pwl(tspc)})", f"rtspc{number} div4_{number} 0 1k"]
    lines += analysis + measures + [".end", ""]
    return printed_figures(folder, "ratios.sp", lines, ["cml_ratio", "tspc_ratio"])


def ratios(figures):
    return float(figures["cml_ratio"]), float(figures["tspc_ratio"])


def clean():
    return [chain(frequency) for frequency in FREQUENCIES]


# Known answers
def test_clean_chains_read_two(tmp_path):
    cml, tspc = ratios(run(tmp_path, clean()))
    assert cml == pytest.approx(2.0, abs=1e-4)
    assert tspc == pytest.approx(2.0, abs=1e-4)


def test_stage_that_does_not_divide_reads_one(tmp_path):
    chains = clean()
    chains[2] = chain(FREQUENCIES[2], cml=toggles(1 / FREQUENCIES[2]))
    cml, _ = ratios(run(tmp_path, chains))
    assert cml == pytest.approx(1.0, abs=1e-3)


# One edge wrong
def test_swallowed_input_cycle_reads_high(tmp_path):
    chains = clean()
    chains[1] = chain(FREQUENCIES[1], cml=toggles(2 / FREQUENCIES[1], late_after=12e-9, late_by=1 / FREQUENCIES[1]))
    cml, _ = ratios(run(tmp_path, chains))
    assert cml == pytest.approx(2.025, abs=1e-3)


def test_extra_edge_reads_low(tmp_path):
    chains = clean()
    chains[3] = chain(FREQUENCIES[3], cml=toggles(2 / FREQUENCIES[3], extra_after=15e-9))
    cml, _ = ratios(run(tmp_path, chains))
    assert cml == pytest.approx(1.95, abs=1e-3)


def test_tspc_lost_edge_reads_high(tmp_path):
    chains = clean()
    chains[4] = chain(FREQUENCIES[4], tspc=toggles(4 / FREQUENCIES[4], late_after=10e-9,
                                                   late_by=2 / FREQUENCIES[4]))
    cml, tspc = ratios(run(tmp_path, chains))
    assert cml == pytest.approx(2.0, abs=1e-4)
    assert tspc == pytest.approx(2.05, abs=1e-3)


# Worst of unequal errors, in both orders
def test_worst_is_the_low_side_when_it_is_further(tmp_path):
    chains = clean()
    chains[0] = chain(FREQUENCIES[0], cml=toggles(2 / FREQUENCIES[0], extra_after=15e-9))
    chains[4] = chain(FREQUENCIES[4], cml=toggles(2 / FREQUENCIES[4], late_after=12e-9, late_by=1 / FREQUENCIES[4]))
    cml, _ = ratios(run(tmp_path, chains))
    assert cml == pytest.approx(1.95, abs=1e-3)


def test_worst_is_the_high_side_when_it_is_further(tmp_path):
    chains = clean()
    chains[0] = chain(FREQUENCIES[0], cml=toggles(2 / FREQUENCIES[0], late_after=12e-9, late_by=3 / FREQUENCIES[0]))
    chains[4] = chain(FREQUENCIES[4], cml=toggles(2 / FREQUENCIES[4], extra_after=15e-9))
    cml, _ = ratios(run(tmp_path, chains))
    assert cml == pytest.approx(2.075, abs=1e-3)


# Chains that leave a measure empty
def outside(value):
    return value == "failed" or not 1.99 <= float(value) <= 2.01


def test_stopped_chain_leaves_no_ratio(tmp_path):
    chains = clean()
    chains[2] = chain(FREQUENCIES[2], cml=toggles(2 / FREQUENCIES[2], stop_after=10e-9))
    figures = run(tmp_path, chains)
    assert figures["cml_ratio_3"] == "failed"
    assert outside(figures["cml_ratio"])


def test_divide_by_four_leaves_no_ratio(tmp_path):
    chains = clean()
    chains[2] = chain(FREQUENCIES[2], cml=toggles(4 / FREQUENCIES[2]), tspc=toggles(8 / FREQUENCIES[2]))
    figures = run(tmp_path, chains)
    assert figures["cml_ratio_3"] == "failed"
    assert outside(figures["cml_ratio"])

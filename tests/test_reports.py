from types import SimpleNamespace

import pytest

from eggstack import dcpoint, sweep
from eggstack.spec import load_spec
from eggstack.study import Step, Tuning

from conftest import ROOT

SPEC = ROOT / "specs" / "l1_lowif.toml"


def result(**figures):
    base = {"margin_mb_mv": 100.0, "margin_lna_mv": 100.0, "margin_load_mv": 100.0}
    base.update(figures)
    return SimpleNamespace(figures=base)


@pytest.mark.parametrize("figure, key", [("margin_mb_mv", "margin_tail_v"), ("margin_lna_mv", "margin_lna_v"),
                                         ("margin_load_mv", "margin_load_v")])
def test_margin_just_short_of_its_rule_is_listed(figure, key):
    spec = load_spec(SPEC)
    least = spec.hand[key] * 1e3
    short = dcpoint.short_margins(spec, {"slow": result(**{figure: least - 0.1}), "tt": result()})
    assert short == [("slow", figure, pytest.approx(least - 0.1), pytest.approx(least))]
    assert dcpoint.short_margins(spec, {"slow": result(**{figure: least}), "tt": result()}) == []


def test_every_short_margin_is_listed_in_either_order():
    spec = load_spec(SPEC)
    results = {"tt": result(margin_lna_mv=10.0), "fast": result(margin_mb_mv=10.0)}
    figures = sorted(item[1] for item in dcpoint.short_margins(spec, results))
    assert figures == ["margin_lna_mv", "margin_mb_mv"]
    reversed_order = dict(reversed(list(results.items())))
    assert sorted(item[1] for item in dcpoint.short_margins(spec, reversed_order)) == figures


def row(low, high, bench_low, bench_high):
    steps = (Step(0.0, 0.5, 20, high), Step(1.2, 0.4, 20, low))
    return {"corner": "tt", "lscale": 1.0, "tuning": Tuning(steps, low, high), "reversal": 0.0,
            "least_peak": 0.4, "points": {"f_low_mhz": bench_low, "f_high_mhz": bench_high}, "seconds": (1.0, 1.0)}


@pytest.mark.parametrize("offset, apart", [(1.99, False), (2.01, True), (-2.01, True)])
def test_sweep_and_bench_agree_within_two_megahertz(offset, apart):
    text = sweep.fragment([row(1400.0, 1800.0, 1400.0 + offset, 1800.0)], "run of test")
    assert ("f_low at tt, lscale 1" in text) == apart
    text = sweep.fragment([row(1400.0, 1800.0, 1400.0, 1800.0 + offset)], "run of test")
    assert ("f_high at tt, lscale 1" in text) == apart

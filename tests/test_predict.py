import tomllib
from concurrent.futures import Future
from types import SimpleNamespace

import pytest

import recoverfit.characterise
from recoverfit.arcs.constraint import COST
from recoverfit.cell import Cell
from recoverfit.characterise import constraint_wavefront, predict
from recoverfit.plan import constraint_tables
from tests.conftest import CELL, CONFIGS

PS = 1e-12
INDEX = {"index_1": [0.0186, 0.51636, 1.263], "index_2": [0.0186, 0.51636, 1.263]}
GRID = {"index_1": [0.0186, 0.51636, 1.263, 2.5074], "index_2": [0.0186, 0.51636, 1.263, 2.5074]}
TAU, SEED_TAU = 280 * PS, 180 * PS


def table(values, margin=20):
    return {place: {"pass_fail": value * PS, "margin": (value + margin) * PS} for place, value in values.items()}


# a seed table whose corners all differ, and the finished part of this corner's
SEED = {"tau": SEED_TAU, "entries": table({(0, 0): 100, (0, 1): 40, (0, 2): 5, (1, 0): 250, (1, 1): 185,
                                           (1, 2): 147, (2, 0): 380, (2, 1): 310, (2, 2): 270})}
OWN = table({(0, 0): 170, (0, 1): 90, (1, 0): 350, (1, 1): 270}, margin=30)


def test_seeded_first_entry_by_hand():
    method, centre, difference = predict("", 0, 0, {}, INDEX, TAU, SEED)
    assert method == "seed"
    assert centre == pytest.approx(100 * PS * 280 / 180, abs=1e-3 * PS)
    assert difference == pytest.approx(20 * PS * 280 / 180, abs=1e-3 * PS)


def test_seeded_inner_entry_adds_the_seed_mixed_difference():
    # 90 + 350 - 170 from the neighbours, plus 185 - 250 - 40 + 100 = -5 from the seed
    known = {place: OWN[place] for place in [(0, 0), (0, 1), (1, 0)]}
    method, centre, _ = predict("", 1, 1, known, INDEX, TAU, SEED)
    assert method == "seed, neighbours" and centre == pytest.approx((90 + 350 - 170 - 5) * PS, abs=1e-3 * PS)


def test_seeded_first_row_one_point_scales_by_tau():
    # 170 plus the seed's step of -60 times 280 / 180
    method, centre, _ = predict("", 0, 1, {(0, 0): OWN[(0, 0)]}, INDEX, TAU, SEED)
    assert method == "seed, row, one point" and centre == pytest.approx((170 - 60 * 280 / 180) * PS, abs=1e-3 * PS)


def test_seeded_first_column_scales_by_its_own_step():
    # this corner's step of 180 over the seed's 150 scales the seed's next step of 130
    known = {place: OWN[place] for place in [(0, 0), (1, 0)]}
    method, centre, _ = predict("", 2, 0, known, INDEX, TAU, SEED)
    assert method == "seed, column" and centre == pytest.approx((350 + 130 * 180 / 150) * PS, abs=1e-3 * PS)


@pytest.mark.parametrize("axis", ["row", "column"])
def test_seeded_edge_entry_without_the_seed_entry_two_before(axis):
    # the seed lacks the entry two before, so the seed's step to this entry is scaled by the ratio of tau
    def place(step):
        return (0, step) if axis == "row" else (step, 0)

    seed = {"tau": SEED_TAU, "entries": table({place(0): 100, place(2): 5, place(3): -20})}
    known = table({place(0): 170, place(1): 90, place(2): 40})
    method, centre, _ = predict("", *place(3), known, GRID, TAU, seed)
    assert method == f"seed, {axis}, one point"
    assert centre == pytest.approx((40 - 25 * 280 / 180) * PS, abs=1e-3 * PS)


def test_cold_inner_entry_from_three_neighbours():
    known = {place: OWN[place] for place in [(0, 0), (0, 1), (1, 0)]}
    method, centre, difference = predict("", 1, 1, known, INDEX, TAU)
    assert method == "neighbours" and centre == pytest.approx(270 * PS, abs=1e-3 * PS)
    assert difference == pytest.approx(30 * PS, abs=1e-3 * PS)


def test_cold_first_row_in_the_square_root_of_the_slew():
    known = {place: OWN[place] for place in [(0, 0), (0, 1)]}
    method, centre, _ = predict("", 0, 2, known, INDEX, TAU)
    slope = (90 - 170) / (0.51636 ** 0.5 - 0.0186 ** 0.5)
    assert method == "row" and centre == pytest.approx((90 + slope * (1.263 ** 0.5 - 0.51636 ** 0.5)) * PS,
                                                       abs=1e-3 * PS)


def test_nothing_predicts_the_first_cold_entry():
    assert predict("", 0, 0, {}, INDEX, TAU) == (None, None, None)


class Boundary:
    """A bench whose entries lie on a smooth surface; each result records the prediction it was searched from."""

    def search(self, entry, prediction=None):
        constrained, related = entry.constrained_slew * 1e9, entry.related_slew * 1e9
        value = (100 + 150 * constrained ** 0.5 - 60 * related + 40 * constrained * related + 30 * related ** 2) * PS
        return {"pass_fail": value, "margin": value + 20 * PS, "bracket_pass_fail": [value, value - PS],
                "bracket_margin": [value + 20 * PS, value + 19 * PS], "bound_pass_fail": ["Q"],
                "bound_margin": ["Q"], "runs_pass_fail": 1, "runs_margin": 1,
                "from": None if prediction is None else (prediction.centre, prediction.margin)}

    def passes_at(self, entry, values):
        return True, 3


class Tasks:
    """A pool that runs each task on submission and hands the finished ones back in a chosen order."""

    def __init__(self, order):
        self.order = order
        self.count = 0

    def submit(self, function, *args, table=None, units=1):
        future = Future()
        future.set_result(function(None, None, *args))
        future.number = self.count
        self.count += 1
        return future

    def result(self, future):
        return future.result()


@pytest.mark.parametrize("order", [1, -1], ids=["first finished first", "last finished first"])
def test_wavefront_does_not_depend_on_the_order_tasks_finish(monkeypatch, order):
    monkeypatch.setattr(recoverfit.characterise, "constraint_bench", lambda *arguments: Boundary())
    # one finished task at a time, the first or the last submitted
    def wait(futures, return_when):
        chosen = sorted(futures, key=lambda future: order * future.number)
        return chosen[:1], set(chosen[1:])

    monkeypatch.setattr(recoverfit.characterise, "wait", wait)
    cell = Cell.from_config(CELL, tomllib.loads((CONFIGS / "cells.toml").read_text())[CELL])
    tables = [table for table in constraint_tables(cell) if table["kind"] in ("setup", "recovery")]
    context = SimpleNamespace(bench=lambda kit: None, cell=cell, criteria={"pushout_pct": 10, "glitch_pct": 10},
                              header={"constraint_template": GRID}, cost=tuple(COST.items()), tau=TAU)
    found = constraint_wavefront(Tasks(order), context, tables, {})
    monkeypatch.setattr(recoverfit.characterise, "wait", lambda futures, return_when: (list(futures), set()))
    assert found == constraint_wavefront(Tasks(1), context, tables, {})
    assert all(result["sides"] if "sides" in result else result["from"] for name in found
               for place, result in found[name].items() if place != (0, 0))

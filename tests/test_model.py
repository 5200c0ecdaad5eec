import dataclasses
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import vectors  # noqa: E402
from model import bench, column  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
VCM = 0.6
REFERENCE = 0.4
CU = 6e-15
CW = CU * 64 / 21


def ideal(**unit_changes):
    """A column whose capacitors and levels are exactly those of the architecture."""
    unit = column.Unit(c1=CW, c2=2 * CW, cacc=3 * CW, share_offset=0.0, reset_level=VCM,
                       hold_level=(VCM, VCM), positive_level=(VCM + REFERENCE, VCM + REFERENCE),
                       negative_level=(VCM - REFERENCE, VCM - REFERENCE), leakage=0.0, column_charge=0.0,
                       line_load=3 * CW, vcm=VCM)
    unit = dataclasses.replace(unit, **unit_changes)
    lsb = 2 * REFERENCE * CU
    readout = column.Readout(np.array([lsb * 2 ** k for k in range(6)]), lsb / 2, 65 * CU, CU, REFERENCE)
    return column.Column(unit, readout, column.Comparator(10.0, 10e-15, 0.3e-3, 3e-3),
                         column.Noise(0.3e-3, 0.1e-3), 10e-15)


def every_case():
    found = []
    for name in ("mac_vectors.csv", "weight_vectors.csv", "model_vectors.csv"):
        found += vectors.read_cases(os.path.join(CASES, name))
    rng = np.random.default_rng(7)
    for _ in range(300):
        found.append((0, list(rng.integers(-3, 4, 8)), list(rng.integers(-7, 8, 8))))
    return found


def test_ideal_capacitors_give_ideal_codes():
    model = ideal()
    for _, weights, activations in every_case():
        assert column.code(model, weights, activations) == vectors.ideal_code(vectors.product(weights, activations))


def test_ideal_analog_code_and_gain():
    model = ideal()
    assert column.analog_code(model, [3] * 8, [7] * 8) == pytest.approx(64.0)
    assert column.analog_code(model, [-1] * 8, [5] * 8) == pytest.approx(32 - 32 * 40 / 168)
    gain = column.column_gain(model, ([3] * 7 + [0], [7] * 8), ([3] * 7 + [0], [-7] * 8))
    assert gain == pytest.approx(32 / 168)


def test_known_c2_error_gives_known_shift():
    # every unit w = +2, x = +7, so only C2 is charged, to VREFP in every bit; D = 112, ideal code 53
    error = 0.25
    joined = (6 + 2 * error) * CW
    share, keep = 2 * (1 + error) * CW / joined, 3 * CW / joined
    swing = REFERENCE * share * (1 + keep + keep ** 2)
    expected = 32 + 8 * 3 * CW * swing / (2 * REFERENCE * CU)
    model = ideal(c2=2 * (1 + error) * CW)
    assert column.analog_code(model, [2] * 8, [7] * 8) == pytest.approx(expected)
    assert column.code(model, [2] * 8, [7] * 8) == round(expected) == 56
    assert column.code(ideal(), [2] * 8, [7] * 8) == 53


def test_c2_error_sign():
    low = ideal(c2=1.8 * CW)
    assert column.code(low, [2] * 8, [7] * 8) < 53
    assert column.code(low, [-2] * 8, [7] * 8) > 32 - 21


def test_search_rounds_and_clamps():
    lsb = 1.0
    groups = np.array([2.0 ** k for k in range(6)])
    assert int(column.search(0.5 * lsb + 3.4, groups)) == 35
    assert int(column.search(0.5 * lsb + 3.6, groups)) == 36
    assert int(column.search(100.0, groups)) == 63
    assert int(column.search(-100.0, groups)) == 0
    assert int(column.search(0.5 * lsb + 3.6, groups, offset_charge=0.2)) == 35


def test_offset_moves_codes_down():
    model = ideal()
    charge = column.signal_charge(model, [1] * 8, [5] * 8)
    assert int(column.search(charge, model.readout.group_charge)) == 40
    assert int(column.search(charge, model.readout.group_charge, offset_charge=0.6 * model.lsb_charge)) == 39


def test_inl_of_ideal_and_bent_columns():
    model = ideal()
    cases = vectors.read_cases(os.path.join(CASES, "model_vectors.csv"))
    assert column.inl(model, cases) < 1e-9
    bent = ideal(c1=1.3 * CW)
    assert column.inl(bent, cases) > 0.1


def test_analog_error_takes_the_worst_in_either_order():
    model = ideal(share_offset=1e-3)
    first = (0, [3] * 8, [7] * 8)
    second = (1, [0] * 8, [0] * 8)
    both = column.analog_error(model, [first, second])
    assert both == column.analog_error(model, [second, first])
    assert both == max(column.analog_error(model, [first]), column.analog_error(model, [second]))
    assert column.analog_error(model, [first]) != column.analog_error(model, [second])


def test_mismatch_draws():
    model = ideal()
    cases = vectors.read_cases(os.path.join(CASES, "mac_vectors.csv"))
    none = column.Mismatch([0], [0, 0], [0, 0, 0, 0], [CW], [CW, CW], [CW] * 3, 0.0)
    codes = column.draw(model, none, cases, 20, 1, noise=False)
    ideal_codes = [vectors.ideal_code(vectors.product(w, x)) for _, w, x in cases]
    # the comparator offset alone still acts
    assert np.all(np.abs(codes - ideal_codes) <= 1)
    wide = column.Mismatch([0.3], [0.3, 0.3], [0.3] * 4, [CW], [CW, CW], [CW] * 3, 0.3)
    spread = column.draw(model, wide, cases, 200, 1)
    assert column.yield_within(spread, cases) < column.yield_within(codes, cases)
    again = column.draw(model, wide, cases, 200, 1)
    assert np.array_equal(spread, again)


def test_bench_needs_signoff(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(bench.BenchError):
        bench.main()


def test_bench_deck_misses_file(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    with pytest.raises(bench.BenchError):
        bench.deck("absent", tmp_path, tmp_path, tmp_path / "header.spice", netlist)


def test_bench_expand_drops_defined_cells(tmp_path):
    (tmp_path / "part.spice").write_text(".subckt comparator a b\nr1 a b 1\n.ends\n.subckt other a\n.ends\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/part.spice\nv1 a 0 1\n.end\n")
    lines = bench.expand(tmp_path / "deck.sp", tmp_path, {"comparator"})
    assert [line for line in lines if line] == ["title", ".subckt other a", ".ends", "v1 a 0 1"]

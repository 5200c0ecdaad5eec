import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import blocks  # noqa: E402

NS = 1e-9
TIME = np.arange(0, 50 * NS, 0.01 * NS)


def pulses(spans, high=1.2, low=0.0):
    signal = np.full_like(TIME, low)
    for start, end in spans:
        signal[(TIME >= start * NS) & (TIME < end * NS)] = high
    return signal


def steps(start, changes):
    """A level that starts at start and takes each (time in ns, level) in turn."""
    signal = np.full_like(TIME, start)
    for moment, level in changes:
        signal[TIME >= moment * NS] = level
    return signal


def meter(changes):
    """A charge meter's trace (a volt a picocoulomb) that gains each (time in ns, charge) in turn."""
    signal = np.zeros_like(TIME)
    for moment, charge in changes:
        signal[TIME >= moment * NS] += charge / 1e-12
    return signal


def unit_table(a1=0.17, a2=0.33, offset=-0.4e-3, cacc=60e-15, pushed=-2e-15, load=65e-15):
    select = [(10, 14), (18, 22), (26, 30)]
    share = [(14.4, 18.1), (22.4, 26.1), (30.4, 34.1)]
    table = {"time": TIME, "charge_p": pulses(select), "share_b": pulses(share, 1.4),
             "share_n": 1.2 - pulses([(s - 0.05, e + 0.15) for s, e in share]), "column_b": pulses([(36.1, 50)], 1.4),
             "column_n": 1.2 - pulses([(36, 50)]),
             "line": steps(0.6, [(40, 0.61)]), "vcm": np.full_like(TIME, 0.6)}
    levels = [(0.98, 0.97), (0.98, 0.6), (0.6, 0.97), (0.6, 0.6), (0.21, 0.22)]
    for u, (v1, v2) in enumerate(levels):
        acc, accs = 0.601, []
        for _ in range(3):
            acc = acc + a1 * (v1 - acc) + a2 * (v2 - acc) + offset
            accs.append(acc)
        table[f"d1_{u}"] = steps(0.6, [(10.5, v1), (14.5, accs[0]), (18.5, v1), (22.5, accs[1]), (26.5, v1), (30.5, accs[2])])
        table[f"d2_{u}"] = steps(0.6, [(10.5, v2), (14.5, accs[0]), (18.5, v2), (22.5, accs[1]), (26.5, v2), (30.5, accs[2])])
        table[f"xacc{u}.acc"] = steps(0.601, [(14.5, accs[0]), (22.5, accs[1]), (30.5, accs[2]), (37, 0.6)])
        table[f"meter{u}"] = meter([(36.5, cacc * (accs[2] - 0.6) + pushed), (40.5, -load * 0.01)])
    return table


def test_unit_bench_recovers_shares_and_column():
    found = blocks.unit_bench(unit_table())
    a1, a2, offset, residual = blocks.fit_shares(found["units"])
    assert (a1, a2, offset) == pytest.approx((0.17, 0.33, -0.4e-3), abs=1e-6)
    assert residual < 1e-6
    cacc, pushed = blocks.fit_column(found["units"], found["line"])
    assert cacc == pytest.approx(60e-15, rel=1e-3)
    assert pushed == pytest.approx(-2e-15, rel=1e-3)
    assert found["units"][2]["load"] == pytest.approx(65e-15, rel=1e-3)
    assert found["units"][0]["reset"] == pytest.approx(0.601)


def test_unit_bench_shares_not_swapped():
    a1, a2, _, _ = blocks.fit_shares(blocks.unit_bench(unit_table(a1=0.3, a2=0.1))["units"])
    assert (a1, a2) == pytest.approx((0.3, 0.1), abs=1e-6)


def test_unit_bench_missing_share():
    table = unit_table()
    table["share_b"] = pulses([(14.4, 18.1), (22.4, 26.1)], 1.4)
    with pytest.raises(blocks.TraceError):
        blocks.unit_bench(table)


def readout_table(groups, half=2.4e-15, top=0.5e-12):
    table = {"time": TIME, "dummy": steps(0, [(6, 1.2)]), "line": steps(0.6, [(20, 0.61)]),
             "vrefp": np.full_like(TIME, 0.999), "vcm": np.full_like(TIME, 0.6)}
    changes = [(6.3, half), (20.3, -top * 0.01), (18.3, groups[5])]
    for k in range(5):
        table[f"dac{k}"] = steps(0, [(8 + 2 * k, 1.2)])
        changes.append((8.3 + 2 * k, -groups[k]))
    table["dac5"] = steps(1.2, [(18, 0)])
    table["meter"] = meter(changes)
    return table


def test_readout_bench():
    groups = np.array([4.8e-15 * 2 ** k for k in range(6)]) * np.array([1.01, 0.99, 1.0, 1.02, 1.0, 0.98])
    found = blocks.readout_bench(readout_table(groups))
    assert found["groups"] == pytest.approx(groups, rel=1e-3)
    assert found["half"] == pytest.approx(2.4e-15, rel=1e-3)
    assert found["top"] == pytest.approx(0.5e-12, rel=1e-3)
    assert found["reference"] == pytest.approx(0.399)


def comparator_tables(gain=9.0, capacitance=30e-15, step=4e-3):
    flat = {"time": TIME, "autozero": steps(1.2, [(6, 0)]), "inp": np.full_like(TIME, 0.6),
            "xcomparator.amp_p": steps(0.8, [(6, 0.801)]), "xcomparator.amp_n": np.full_like(TIME, 0.8),
            "meter": np.zeros_like(TIME)}
    ramp = np.clip((TIME - 7 * NS) / (0.05 * NS), 0, 1) * step
    stepped = dict(flat, inp=0.6 + ramp, **{"xcomparator.amp_p": flat["xcomparator.amp_p"] + gain * ramp / 2,
                                            "xcomparator.amp_n": flat["xcomparator.amp_n"] - gain * ramp / 2,
                                            "meter": meter([(7.1, capacitance * step)])})
    return flat, stepped


def test_comparator_bench():
    found = blocks.comparator_bench(*comparator_tables())
    assert found["gain"] == pytest.approx(9.0, rel=1e-6)
    assert found["input"] == pytest.approx(30e-15, rel=1e-3)


def test_comparator_bench_negative_step_same_gain():
    found = blocks.comparator_bench(*comparator_tables(step=-4e-3))
    assert found["gain"] == pytest.approx(9.0, rel=1e-6)


def test_comparator_bench_no_step():
    flat, _ = comparator_tables()
    with pytest.raises(blocks.TraceError):
        blocks.comparator_bench(flat, flat)


def sar_trials(analog):
    """The trial code of each of the six search cycles for an analog code."""
    trials, code = [], 0
    for k in reversed(range(6)):
        trial = code | 1 << k
        trials.append(trial)
        if analog + 0.5 - trial > 0:
            code = trial
    return trials


def column_table(plus=59.8, minus=4.3, lsb=4.2e-3, ripple=5e-3, start=(6, 30)):
    """Two searches of 4 ns cycles from the given starts, the line at (A + 1/2 - trial) LSB in each
    cycle plus the references' ripple, of a half cycle's period."""
    table = {"time": TIME, "line": np.zeros_like(TIME), "dummy": pulses([(start[0], start[1] - 5), (start[1], 50)]),
             "latch": pulses([(s + 2 + 4 * k, s + 4 + 4 * k) for s in start for k in range(6)]),
             "xcolumn.xlines.vbst": np.full_like(TIME, 1.36)}
    for k in range(6):
        table[f"dac{k}"] = np.zeros_like(TIME)
    for analog, first in zip((plus, minus), start):
        for j, trial in enumerate(sar_trials(analog)):
            inside = (TIME >= (first + 4 * j + 0.1) * NS) & (TIME < (first + 4 * j + 4.1) * NS)
            table["line"][inside] = (analog + 0.5 - trial) * lsb
            for k in range(6):
                table[f"dac{k}"][inside] = 1.2 * (trial >> k & 1)
    table["line"] += ripple * np.sin(2 * np.pi * TIME / (2 * NS))
    return table


def test_column_bench_gain():
    found = blocks.column_bench(column_table(), 294)
    assert found["lsb"] == pytest.approx(4.2e-3, rel=1e-3)
    assert found["analog_plus"] == pytest.approx(59.8, abs=1e-3)
    assert found["analog_minus"] == pytest.approx(4.3, abs=1e-3)
    assert found["gain"] == pytest.approx(55.5 / 294, rel=1e-4)
    assert found["rail"] == pytest.approx(1.36)


def test_column_bench_order_and_sign():
    found = blocks.column_bench(column_table(plus=4.3, minus=59.8), 294)
    assert found["gain"] == pytest.approx(-55.5 / 294, rel=1e-4)


def test_trial_code_bit_order():
    table = column_table()
    assert blocks.trial_code(table, 7 * NS) == 32
    assert blocks.trial_code(table, 11 * NS) == 48


def test_column_bench_line_of_wrong_sign():
    table = column_table()
    table["line"] = -table["line"]
    with pytest.raises(blocks.TraceError):
        blocks.column_bench(table, 294)


def test_column_bench_too_few_searches():
    table = column_table()
    table["dummy"] = pulses([(6, 50)])
    with pytest.raises(blocks.TraceError):
        blocks.column_bench(table, 294)


def test_noise_log():
    text = "junk\nline_noise_v = 1.1e-04\nunit_noise_v = 2.6e-04\n"
    assert blocks.noise_log(text) == {"line": 1.1e-4, "unit": 2.6e-4}
    with pytest.raises(blocks.TraceError):
        blocks.noise_log("line_noise_v = 1.1e-04\n")
    with pytest.raises(blocks.TraceError):
        blocks.noise_log("line_noise_v = nan\nunit_noise_v = 2e-4\n")


def test_mean_known():
    table = {"time": TIME, "x": 2.0 + np.sin(2 * np.pi * TIME / (2 * NS))}
    assert blocks.mean(table, "x", 1 * NS, 3 * NS) == pytest.approx(2.0, abs=1e-4)
    assert blocks.mean(table, "x", 1 * NS, 2 * NS) == pytest.approx(2.0 - 2 / np.pi, abs=1e-3)
    with pytest.raises(blocks.TraceError):
        blocks.mean(table, "x", 3 * NS, 1 * NS)


def test_moved_known():
    table = {"time": TIME, "meter": meter([(2, 3e-15), (4, -1e-15)])}
    assert blocks.moved(table, "meter", 1 * NS, 3 * NS) == pytest.approx(3e-15)
    assert blocks.moved(table, "meter", 3 * NS, 5 * NS) == pytest.approx(-1e-15)
    with pytest.raises(blocks.TraceError):
        blocks.moved(table, "meter", 1 * NS, 80 * NS)


def test_missing_trace_file(tmp_path):
    with pytest.raises(blocks.TraceError):
        blocks.read_table(tmp_path / "model_unit.txt")


def test_garbled_trace_file(tmp_path):
    path = tmp_path / "model_unit.txt"
    path.write_text("time line\n0 0.6\n1e-9 nan?\n")
    with pytest.raises(blocks.TraceError):
        blocks.read_table(path)

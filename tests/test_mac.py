import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import mac  # noqa: E402

STEP = 0.1e-9
HIGH = 1.2


def trace(path, codes, stored=None, writes=((2e-9, 6e-9),), written=1, length=200e-9):
    """A wrdata file with one valid pulse a code, every 20 ns, and the given storage levels."""
    time = np.arange(0, length, STEP)
    columns = {"valid": np.zeros_like(time), "undecided": np.zeros_like(time), "wwl": np.zeros_like(time)}
    for k in range(6):
        columns[f"code{k}"] = np.zeros_like(time)
    for i, code in enumerate(codes):
        window = (time >= 20e-9 * (i + 1)) & (time < 20e-9 * (i + 1) + 4e-9)
        columns["valid"][window] = HIGH
        for k in range(6):
            columns[f"code{k}"][window] = HIGH * (code >> k & 1)
    for start, end in writes:
        columns["wwl"][(time >= start) & (time < end)] = HIGH
    for i in range(24):
        columns[f"wbl{i}"] = np.full_like(time, HIGH * written)
    for n in range(8):
        for k in range(3):
            level = written if stored is None else stored(n, k, time)
            columns[f"q{n}_{k}"] = np.broadcast_to(HIGH * level, time.shape).astype(float)
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + [f"v({name})" if name.startswith(("code", "wbl")) else name for name in names]) + "\n")
        np.savetxt(handle, np.column_stack([time] + [columns[name] for name in names]))
    return path


def test_codes_known(tmp_path):
    table = mac.read_table(trace(tmp_path / "mac.txt", [63, 0, 32, 5]))
    assert mac.codes(table) == [63, 0, 32, 5]


def test_code_bit_order(tmp_path):
    table = mac.read_table(trace(tmp_path / "mac.txt", [1, 32]))
    assert mac.codes(table) == [1, 32]


def test_worst_error_both_orders():
    assert mac.worst_error([10, 20], [12, 21]) == 2
    assert mac.worst_error([20, 10], [21, 12]) == 2
    assert mac.worst_error([30], [27]) == 3


def test_worst_error_counts():
    with pytest.raises(mac.TraceError):
        mac.worst_error([1, 2], [1, 2, 3])


def test_no_flips(tmp_path):
    table = mac.read_table(trace(tmp_path / "mac.txt", [1, 2, 3]))
    assert mac.flipped_bits(table) == 0


def test_one_flip(tmp_path):
    def stored(n, k, time):
        return np.where((n == 3) & (k == 1) & (time > 50e-9), 0, 1)
    table = mac.read_table(trace(tmp_path / "mac.txt", [1, 2, 3, 4], stored=stored))
    assert mac.flipped_bits(table) == 2


def test_missing_file(tmp_path):
    with pytest.raises(mac.TraceError):
        mac.read_table(tmp_path / "absent.txt")


def test_garbled_file(tmp_path):
    path = tmp_path / "mac.txt"
    path.write_text("time v(valid)\n0 1\n1e-9 banana\n")
    with pytest.raises(mac.TraceError):
        mac.read_table(path)


def test_missing_column(tmp_path):
    path = tmp_path / "mac.txt"
    path.write_text("time undecided\n0 0\n1e-9 0\n")
    with pytest.raises(mac.TraceError):
        mac.codes(mac.read_table(path))


def test_strobe_clock_from_valid_pulses(tmp_path):
    # one valid pulse every 20 ns is 16 cycles of 1.25 ns
    table = mac.read_table(trace(tmp_path / "mac.txt", [1, 2, 3, 4]))
    assert mac.strobe_mhz(table) == pytest.approx(800.0, rel=1e-3)


def test_strobe_clock_needs_two_pulses(tmp_path):
    table = mac.read_table(trace(tmp_path / "mac.txt", [7]))
    with pytest.raises(mac.TraceError):
        mac.strobe_mhz(table)


def test_clock_from_row_or_deck(tmp_path):
    deck = tmp_path / "mac.sp"
    deck.write_text("title\n.param fclk_mhz=250\n")
    assert mac.clock_mhz({}, deck) == 250.0
    assert mac.clock_mhz({"SIGNOFF_FCLK_MHZ": "400"}, deck) == 400.0
    with pytest.raises(mac.TraceError):
        mac.clock_mhz({"SIGNOFF_FCLK_MHZ": "fast"}, deck)
    deck.write_text("title\n")
    with pytest.raises(mac.TraceError):
        mac.clock_mhz({}, deck)

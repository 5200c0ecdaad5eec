from fractions import Fraction
from math import floor
from pathlib import Path

import pytest

from measure import vectors

CASES = Path(__file__).parent / "cases" / "mac_vectors.csv"
RECOVERY = Path(__file__).parent / "cases" / "recovery_vectors.csv"
HEADER = ",".join(vectors.HEADER)


def write(tmp_path, *rows, header=HEADER):
    path = tmp_path / "cases.csv"
    path.write_text("\n".join([header, *rows]) + "\n")
    return path


@pytest.mark.parametrize("d, code", [(168, 63), (-168, 0), (0, 32), (84, 48), (-84, 16),
                                     (161, 63), (159, 62), (-161, 1), (-165, 1), (8, 34), (-8, 30),
                                     (13, 34), (-13, 30)])
def test_ideal_code(d, code):
    assert vectors.ideal_code(d) == code


def test_no_rounding_ties_and_dummy_floor():
    for d in range(-168, 169):
        ratio = Fraction(32 * d, 168)
        assert ratio - floor(ratio) != Fraction(1, 2)
        assert vectors.ideal_code(d) == min(63, max(0, floor(32 + ratio + Fraction(1, 2))))


def test_clamp_from_both_sides():
    assert vectors.ideal_code(165) == 63 and vectors.ideal_code(-165) == 1
    assert vectors.ideal_code(-168) == 0 and vectors.ideal_code(168) == 63


def test_weight_bits():
    assert vectors.weight_bits(-3) == [1, 1, 1]
    assert vectors.weight_bits(2) == [0, 1, 0]
    assert vectors.weight_bits(-1) == [1, 0, 1]
    assert vectors.weight_bits(0) == [0, 0, 0]


def test_activation_bits():
    assert vectors.activation_bits(-7) == [1, 1, 1, 1]
    assert vectors.activation_bits(6) == [0, 1, 1, 0]
    assert vectors.activation_bits(-4) == [0, 0, 1, 1]
    assert vectors.activation_bits(0) == [0, 0, 0, 0]


def test_negative_zero_keeps_its_sign_bit(tmp_path):
    cases = vectors.read_cases(write(tmp_path, "0,-0,0,0,0,0,0,0,1,7,0,0,0,0,0,0,-0"))
    _, weights, activations = cases[0]
    assert vectors.weight_bits(weights[0]) == [0, 0, 1]
    assert vectors.weight_bits(weights[1]) == [0, 0, 0]
    assert vectors.activation_bits(activations[7]) == [0, 0, 0, 1]
    assert vectors.weight_word(weights) == 1 << 2 | 1 << 21
    assert vectors.activation_word(activations) == 1 << 31 | 7
    assert vectors.product(weights, activations) == 0


def test_words_place_units_in_order():
    weights = [0] * 8
    weights[1] = -2
    assert vectors.weight_word(weights) == 0b110 << 3
    activations = [0] * 8
    activations[7] = 5
    activations[0] = -1
    assert vectors.activation_word(activations) == 0x5 << 28 | 0x9


def test_checkerboard_word():
    weights = [2, -1] * 4
    word = vectors.weight_word(weights)
    for n in range(8):
        for k in range(3):
            assert (word >> (3 * n + k)) & 1 == (n + k) % 2


def test_product_is_not_symmetric_in_sign():
    assert vectors.product([3, -1], [2, 5]) == 1
    assert vectors.product([-1, 3], [5, 2]) == 1
    assert vectors.product([3, -1], [5, 2]) == 13


def test_rows_in_either_order(tmp_path):
    first = "0,1,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0"
    second = "1,-3,0,0,0,0,0,0,0,5,0,0,0,0,0,0,0"
    forward = vectors.read_cases(write(tmp_path, first, second))
    backward = vectors.read_cases(write(tmp_path, second, first))
    assert forward == backward
    assert [vectors.product(w, x) for _, w, x in forward] == [7, -15]


def test_hex_line(tmp_path):
    cases = vectors.read_cases(write(tmp_path, "0,-3,-3,-3,-3,-3,-3,-3,-3,-7,-7,-7,-7,-7,-7,-7,-7",
                                     "1,2,-1,2,-1,2,-1,2,-1,0,0,0,0,0,0,0,1"))
    lines = vectors.hex_lines(cases)
    assert lines[0].startswith("//")
    assert lines[1].split()[0] == "ffffffffffffff"
    assert lines[2].split()[0] == "aaaaaa10000000"
    assert lines[1].endswith("D 168, code 63") and lines[2].endswith("D -1, code 32")


def test_main_writes_file(tmp_path, capsys):
    out = tmp_path / "out.hex"
    vectors.main(["vectors.py", str(CASES), str(out)])
    words = [line.split()[0] for line in out.read_text().splitlines() if not line.startswith("//")]
    assert len(words) == 8 and all(len(word) == 14 for word in words)
    assert "op 0: D  168, code 63" in capsys.readouterr().out


def test_project_cases():
    cases = vectors.read_cases(CASES)
    assert [op for op, _, _ in cases] == list(range(8))
    products = [vectors.product(w, x) for _, w, x in cases]
    assert products[:4] == [168, -168, 0, -147]
    assert sum(cases[3][2]) == 49
    assert {x > 0 for x in cases[2][2]} == {True, False}
    for _, weights, _ in cases[:4]:
        assert weights == [-3] * 8
    pairings = set()
    for _, weights, activations in cases[4:]:
        assert weights == [2, -1] * 4
        pairings |= {(w > 0, x > 0) for w, x in zip(weights, activations) if x != 0}
        assert 4 <= vectors.ideal_code(vectors.product(weights, activations)) <= 59
    assert pairings == {(True, True), (True, False), (False, True), (False, False)}


def test_recovery_cases():
    cases = vectors.read_cases(RECOVERY)
    products = [vectors.product(w, x) for _, w, x in cases]
    assert products == [0, 168, -168, 134, -92, 50, -13, -50]
    assert [vectors.ideal_code(d) for d in products] == [32, 63, 0, 58, 14, 42, 30, 22]
    assert vectors.weight_bits(cases[0][1][6]) == [0, 0, 1]
    assert vectors.activation_bits(cases[0][2][7]) == [0, 0, 0, 1]


@pytest.mark.parametrize("row, message", [
    ("0,1,0,0,0,0,0,0,0,7,0,0,0,0,0,0", "columns"),
    ("0,1,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0,0", "columns"),
    ("0,4,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0", "outside -3..3"),
    ("0,-4,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0", "outside -3..3"),
    ("0,1,0,0,0,0,0,0,0,8,0,0,0,0,0,0,0", "outside -7..7"),
    ("0,1,0,0,0,0,0,0,0,0,0,0,0,0,0,0,-8", "outside -7..7"),
    ("0,1.5,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0", "not an integer"),
    ("0,,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0", "not an integer"),
    ("1,1,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0", "op must number"),
])
def test_garbled_row_raises(tmp_path, row, message):
    with pytest.raises(vectors.CaseError, match=message):
        vectors.read_cases(write(tmp_path, row))


def test_repeated_op_raises(tmp_path):
    row = "0,1,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0"
    with pytest.raises(vectors.CaseError, match="op must number"):
        vectors.read_cases(write(tmp_path, row, row))


def test_bad_header_raises(tmp_path):
    with pytest.raises(vectors.CaseError, match="header"):
        vectors.read_cases(write(tmp_path, "0,1,0,0,0,0,0,0,0,7,0,0,0,0,0,0,0",
                                 header=HEADER.replace("x7", "x8")))


def test_empty_and_headless_files_raise(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(vectors.CaseError, match="empty"):
        vectors.read_cases(empty)
    with pytest.raises(vectors.CaseError, match="no operations"):
        vectors.read_cases(write(tmp_path))


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        vectors.read_cases(tmp_path / "absent.csv")


def test_main_fails_without_arguments():
    with pytest.raises(SystemExit):
        vectors.main(["vectors.py"])

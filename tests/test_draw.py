import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "xschem", "draw"))
import kit  # noqa: E402
import sch  # noqa: E402
import wiring  # noqa: E402


def junction_of(line):
    return dict(re.findall(r"\b(as|ad|ps|pd)=([\d.]+)", line))


def test_single_finger_is_one_strip():
    assert kit.junction(2) == "as=0.68p ad=0.68p ps=4.68u pd=4.68u"


def test_shared_strips_are_counted():
    # two fingers of 3 um: two strips a side; four fingers of 4 um: three strips a side
    assert kit.junction(6, 2) == "as=2.04p ad=2.04p ps=13.36u pd=13.36u"
    assert kit.junction(16, 4) == "as=4.08p ad=4.08p ps=26.04u pd=26.04u"


def test_fingers_change_the_perimeter_not_only_the_area():
    assert junction_of(kit.junction(16, 4)) != junction_of(kit.junction(16, 1))
    assert junction_of(kit.junction(9, 2))["ps"] != junction_of(kit.junction(9, 1))["ps"]


def test_both_placement_helpers_use_the_same_rule():
    for width, fingers in (("0.4u", 1), ("6u", 2), ("16u", 4), ("80u", 16)):
        sch.mos("pmos", "MA", 0, 0, width, "0.13u", ng=fingers)
        wiring.mos("pmos", "MB", 0, 0, width, "0.13u", ng=fingers)
        assert junction_of(sch.lines[-1]) == junction_of(wiring.lines[-1])
        assert junction_of(sch.lines[-1]) == junction_of(kit.junction(float(width[:-1]), fingers))

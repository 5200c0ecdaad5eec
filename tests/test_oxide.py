import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import oxide  # noqa: E402

CELL = """
.subckt pair in out hi vss
xn out in mid vss sg13_lv_nmos w=1u l=0.13u
xp out in hi hi sg13_lv_pmos w=1u l=0.13u
xc mid vss cap_cmim w=2u l=2u
.ends
"""


def write_raw(path, waves):
    names = list(waves)
    points = len(waves[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    body = np.column_stack([waves[name] for name in names]).astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode() + body)


def devices():
    subckts = oxide.parse_subckts(CELL)
    return oxide.flatten(["x1 a b supply 0 pair"], subckts)


def test_flatten_names_and_terminals():
    assert devices() == [("x1.xn#sg13_lv_nmos", ["b", "a", "x1.mid"]), ("x1.xp#sg13_lv_pmos", ["b", "a", "supply"])]


def test_known_answer():
    time = np.linspace(0, 1e-9, 11)
    waves = {"time": time, "v(a)": np.full(11, 1.3), "v(b)": np.zeros(11),
             "v(x1.mid)": np.full(11, -0.1), "v(supply)": np.full(11, 1.4)}
    rows = oxide.stress(devices(), waves)
    # xn gate-source is 1.3 - (-0.1); xp drain-source is 1.4
    assert rows[0][0] == pytest.approx(1.4)
    assert {(name, pair) for value, name, pair in rows if value == pytest.approx(1.4)} == {
        ("x1.xn#sg13_lv_nmos", "gs"), ("x1.xp#sg13_lv_pmos", "ds")}
    by_key = {(name, pair): value for value, name, pair in rows}
    assert by_key[("x1.xn#sg13_lv_nmos", "gd")] == pytest.approx(1.3)
    assert by_key[("x1.xp#sg13_lv_pmos", "gs")] == pytest.approx(0.1)


def test_worst_in_either_order():
    time = np.linspace(0, 1e-9, 5)
    for first, second in ((1.25, 1.35), (1.35, 1.25)):
        waves = {"time": time, "v(a)": np.array([0, first, 0, -second, 0]), "v(b)": np.zeros(5),
                 "v(x1.mid)": np.zeros(5), "v(supply)": np.zeros(5)}
        rows = oxide.stress(devices(), waves)
        assert rows[0][0] == pytest.approx(1.35)
        assert rows[0][2] in ("gs", "gd")


def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-9, 4)
    path = tmp_path / "run.raw"
    write_raw(path, {"time": time, "v(a)": np.array([0, 0.5, 1.0, 0.25])})
    waves = oxide.read_raw(str(path))
    assert waves["v(a)"][2] == pytest.approx(1.0)


def test_missing_node_fails():
    waves = {"time": np.zeros(3), "v(a)": np.zeros(3), "v(b)": np.zeros(3)}
    with pytest.raises(oxide.OxideError):
        oxide.stress(devices(), waves)


def test_missing_or_garbled_raw_fails(tmp_path):
    with pytest.raises(oxide.OxideError):
        oxide.read_raw(str(tmp_path / "absent.raw"))
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 100\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + b"\0" * 16)
    with pytest.raises(oxide.OxideError):
        oxide.read_raw(str(path))


def test_wrong_port_count_fails():
    subckts = oxide.parse_subckts(CELL)
    with pytest.raises(oxide.OxideError):
        oxide.flatten(["x1 a b 0 pair"], subckts)


CHAIN = """
.subckt chain in vbst vdda vddd vss
xp node in vbst vbst sg13_lv_pmos w=1u l=0.13u
xc node vdda foot vss sg13_lv_nmos w=1u l=0.13u
xi foot in vss vss sg13_lv_nmos w=1u l=0.13u
xg vddd node vddd vss sg13_lv_nmos w=1u l=0.13u
xl vddd in vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_boosted_walk_stops_at_cascodes_and_supplies():
    chain = oxide.flatten(["x1 in vbst vdda vddd 0 chain"], oxide.parse_subckts(CHAIN))
    nets = oxide.boosted_nets(chain, "vbst", {"0", "vddd", "vdda"}, {"vddd", "vdda"})
    assert nets == {"vbst", "x1.node"}
    chosen = [name.split("#")[0] for name, terminals in oxide.on_boosted(chain, nets)]
    assert chosen == ["x1.xp", "x1.xc", "x1.xg"]

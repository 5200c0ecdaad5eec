import os
import re
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import ngspice  # noqa: E402


def fake_ngspice(folder, output, status=0):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{output}'\nexit {status}\n")
    script.chmod(0o755)


def with_fake(folder, run):
    path = os.environ["PATH"]
    os.environ["PATH"] = f"{folder}:{path}"
    try:
        return run()
    finally:
        os.environ["PATH"] = path


def test_failure_line_is_caught(tmp_path):
    (tmp_path / "broken.sp").write_text("broken\n")
    fake_ngspice(tmp_path, "Error: no such vector line")
    with pytest.raises(ngspice.SimulationError):
        with_fake(tmp_path, lambda: ngspice.simulate(tmp_path / "broken.sp", tmp_path))


def test_exit_status_is_caught(tmp_path):
    (tmp_path / "deck.sp").write_text("deck\n")
    fake_ngspice(tmp_path, "done", status=1)
    with pytest.raises(ngspice.SimulationError):
        with_fake(tmp_path, lambda: ngspice.simulate(tmp_path / "deck.sp", tmp_path))


def test_clean_run_returns_its_log(tmp_path):
    (tmp_path / "deck.sp").write_text("deck\n")
    fake_ngspice(tmp_path, "x = 1")
    text, seconds = with_fake(tmp_path, lambda: ngspice.simulate(tmp_path / "deck.sp", tmp_path))
    assert text.strip() == "x = 1" and seconds >= 0
    assert (tmp_path / "deck.log").read_text().strip() == "x = 1"


def test_a_caller_may_add_failure_lines(tmp_path):
    (tmp_path / "deck.sp").write_text("deck\n")
    fake_ngspice(tmp_path, "meas tran x avg v(a) failed!")
    with_fake(tmp_path, lambda: ngspice.simulate(tmp_path / "deck.sp", tmp_path))
    stricter = re.compile(r"failed!")
    with pytest.raises(ngspice.SimulationError):
        with_fake(tmp_path, lambda: ngspice.simulate(tmp_path / "deck.sp", tmp_path, stricter))


def test_images_are_linked_under_their_index(tmp_path):
    image = tmp_path / "Driver.vvp"
    image.write_text("")
    text = ngspice.link_images(f'.model d d_cosim sim_args=["{image}"]', tmp_path)
    assert text == '.model d d_cosim sim_args=["./image0.vvp"]'
    assert (tmp_path / "image0.vvp").resolve() == image.resolve()


def test_missing_image_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.link_images('sim_args=["/nowhere/driver.vvp"]', tmp_path)

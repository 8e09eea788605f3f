# Post-check tests

import shutil
from pathlib import Path

import pytest

from elltune import post

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


def test_clean_operating_point_passes(tmp_path):
    print("reading a log whose operating point converged by gmin stepping")
    post.check_operating_point(run_folder(tmp_path, "log_clean.txt"))


def test_transient_fallback_is_refused(tmp_path):
    print("reading a log whose operating point fell back to a transient")
    with pytest.raises(SystemExit, match="transient op 1 time"):
        post.check_operating_point(run_folder(tmp_path, "log_fallback.txt"))


def test_missing_log_is_refused(tmp_path):
    print("looking for run.log in an empty folder")
    with pytest.raises(SystemExit, match="missing"):
        post.check_operating_point(tmp_path)


def test_logged_constants_are_read(tmp_path):
    print("reading the constants that a deck printed")
    folder = run_folder(tmp_path, "log_clean.txt")
    assert post.logged_value(folder, "nominal_code") == 5
    assert post.logged_value(folder, "step_time_us") == 24
    with pytest.raises(SystemExit, match="did not print code_step"):
        post.logged_value(folder, "code_step")


@pytest.mark.parametrize("currents", [[0.62, 0.70, 2.1], [0.70, 0.62, 2.1], [2.1, 0.70, 0.62]])
def test_bias_order_is_checked(currents):
    print(f"checking IB {currents}")
    if currents == sorted(currents):
        post.check_bias(currents)
    else:
        with pytest.raises(SystemExit, match="not monotonic"):
            post.check_bias(currents)


@pytest.mark.parametrize("currents", [[1.5e-8, 0.7], [0.7, None], []])
def test_dead_or_missing_bias_is_refused(currents):
    print(f"checking IB {currents}")
    with pytest.raises(SystemExit):
        post.check_bias(currents)

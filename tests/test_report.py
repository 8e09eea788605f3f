"""Tests of the code check and the log reader behind make tune and make typ."""

import pytest

from elltune import post, report


def test_code_accepts_the_range_ends():
    print("code check: 0, 15 and padded 9")
    assert report.check_code("0") == 0
    assert report.check_code("15") == 15
    assert report.check_code(" 9 ") == 9


@pytest.mark.parametrize("text", ["16", "-1", "abc", "", "7.5", "0x3"])
def test_code_refuses_outside_or_garbled(text):
    print(f"code check refuses {text!r}")
    with pytest.raises(SystemExit, match="CODE"):
        report.check_code(text)


def test_figures_from_log_reads_one_bench(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("codes tt: f0_nominal_mhz=4.83, gain_db=2.79\nthd tt: thd_db=-41.4\n")
    assert report.figures_from_log(log, "codes") == {"f0_nominal_mhz": 4.83, "gain_db": 2.79}
    assert report.figures_from_log(log, "thd") == {"thd_db": -41.4}


def test_figures_from_log_keeps_a_range(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("thd tt: fpk=4.0469e+06..5.6185e+06, code=5, thd_db=-41.4\n")
    figures = report.figures_from_log(log, "thd")
    assert figures["fpk"] == (4.0469e6, 5.6185e6)
    assert figures["code"] == 5 and figures["thd_db"] == -41.4


def test_figures_from_log_fails_on_garbage(tmp_path):
    log = tmp_path / "sim.log"
    log.write_text("codes tt: f0_nominal_mhz=four\n")
    with pytest.raises(SystemExit, match="cannot read"):
        report.figures_from_log(log, "codes")
    log.write_text("codes tt: f0_nominal_mhz=4.8..4.9..5.0\n")
    with pytest.raises(SystemExit, match="cannot read"):
        report.figures_from_log(log, "codes")
    log.write_text("codes tt: f0_nominal_mhz=4.8..\n")
    with pytest.raises(SystemExit, match="cannot read"):
        report.figures_from_log(log, "codes")
    with pytest.raises(SystemExit, match="no figures"):
        report.figures_from_log(log, "thd")


def test_log_values_reads_printed_bias(tmp_path):
    (tmp_path / "run.log").write_text("ib_code0_ua = 0.66\nnoise\nib_code1_ua = 0.76\n")
    values = post.log_values(tmp_path, r"ib_code\d+_ua")
    assert values == {"ib_code0_ua": 0.66, "ib_code1_ua": 0.76}


def test_log_values_fails_without_log(tmp_path):
    with pytest.raises(SystemExit, match="missing"):
        post.log_values(tmp_path, "ib_op_ua")


def test_codes_refuses_a_dead_bias(tmp_path, monkeypatch):
    lines = [f"ib_code{code}_ua = {0.01 if code == 0 else 0.6 + 0.1 * code}" for code in range(16)]
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="dead or not monotonic"):
        post.main(["codes", "--design-gain-db", "2.79"])


def test_typ_says_which_limits_a_figure_meets(tmp_path, capsys):
    # THD between the binding and the stretch limit must meet one and miss the other
    print("typ report of a run with THD at -38 dBc")
    log = tmp_path / "typ.log"
    log.write_text("thd tt: fpk=4.6e+06..5.2e+06, code=5, f0_mhz=4.82, q=1.40, gain_db=3.86, thd_db=-38.0, "
                   "hd2_db=-38.2, hd3_db=-50.1\n")
    report.typ(log)
    out = capsys.readouterr().out
    assert "meets thd (at most -36)" in out
    assert "misses thd_stretch (at most -42)" in out
    assert "meets centre (4.75 to 5.25)" in out
    assert "meets q_low and q_high (1.1985 to 1.6215)" in out


def test_typ_fails_on_a_missing_figure_or_row(tmp_path):
    print("typ report of a run without HD3, and against limits without a thd row")
    log = tmp_path / "typ.log"
    log.write_text("thd tt: code=5, f0_mhz=4.82, q=1.40, gain_db=3.86, thd_db=-38.0, hd2_db=-38.2\n")
    with pytest.raises(SystemExit, match="holds no hd3_db"):
        report.typ(log)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "centre"\nmin = 4.75\nmax = 5.25\n')
    log.write_text("thd tt: code=5, f0_mhz=4.82, q=1.40, gain_db=3.86, thd_db=-38.0, hd2_db=-38.2, hd3_db=-50\n")
    with pytest.raises(SystemExit, match="no row q_low, q_high, gain_typical, thd, thd_stretch"):
        report.typ(log, limits)

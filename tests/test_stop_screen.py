import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

import stop_screen  # noqa: E402

STOP_LOG = (
    "doAnalyses: TRAN:  Timestep too small; time = 7.10305e-06, timestep = 1.25e-20: "
    'trouble with node "vinp"\n\ntran simulation(s) aborted\n'
)


def test_stop_gives_its_time():
    assert stop_screen.judge(STOP_LOG) == ("stopped", pytest.approx(7.10305e-06))


def test_stop_wins_over_end_line():
    log = STOP_LOG + "transient ran to 7.10305E-06 of 4E-05 s\n"
    assert stop_screen.judge(log)[0] == "stopped"


def test_other_error_fails_the_run():
    log = "Error: time reversal (8.2766794e-05->8.276679137e-05) in Icarus Shim VPI!\ntransient ran to 4E-05 of 4E-05 s\n"
    result, text = stop_screen.judge(log)
    assert result == "failed" and "time reversal" in text
    section = stop_screen.section("abc1234", "Screen", [("conversion", "tt_x", (result, text))])
    assert "0 of 1 runs completed, 0 stopped, 1 failed" in section
    assert "failed: ngspice reported 'time reversal" in section


def test_end_line_completes():
    assert stop_screen.judge("transient ran to 4E-05 of 4E-05 s\n") == ("completed", pytest.approx(4e-5))


def test_short_end_without_stop_fails():
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge("transient ran to 3E-05 of 4E-05 s\n")


HALT_LOG = (
    "4 : condition met: stop  when v(valid_late) > 0.6 when time > 1.627e-05\n"
    "doAnalyses: pause requested\n\ntran simulation interrupted\n"
    "transient ran to 1.14702E-04 of 1.23917E-04 s\n"
)


def test_halt_at_the_code_completes():
    assert stop_screen.judge(HALT_LOG) == ("completed", pytest.approx(1.14702e-04))
    # a halt on another condition is no code
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge(HALT_LOG.replace("v(valid_late)", "v(pd)"))
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge(HALT_LOG.replace("condition met", "condition"))


def test_abort_without_stop_fails():
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge("tran simulation(s) aborted\n")


def test_cut_deck_judged_by_record():
    deck = ".param t_cut = 0\n.param t_cut=40u\n"
    record = "0 1e-6\n2e-05 1e-6\n4e-05 1e-6\n"
    assert stop_screen.judge("", deck, record) == ("completed", pytest.approx(4e-5))
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge("", deck, "0 1e-6\n2e-05 1e-6\n")


def test_whole_deck_needs_codes():
    record = "0 1e-6\n1e-04 1e-6\n"
    assert stop_screen.judge("", ".param t_cut = 0\n", record, post_ok=True)[0] == "completed"
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge("", ".param t_cut = 0\n", record, post_ok=False)


def test_missing_or_garbled_record_fails():
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge("", ".param t_cut=40u\n", None)
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge("", ".param t_cut=40u\n", "time value\n")
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.judge("", ".param t_cut=40u\n", "")


def test_spice_numbers():
    assert stop_screen.spice_number("40u") == pytest.approx(4e-5)
    assert stop_screen.spice_number("4e-05") == pytest.approx(4e-5)
    with pytest.raises(stop_screen.ScreenError):
        stop_screen.spice_number("40us")


def test_section_replaced_for_its_commit_only():
    first = stop_screen.section("aaaa111", "Before", [("conversion", "tt_a", ("stopped", 1e-6))])
    second = stop_screen.section("bbbb222", "After", [("conversion", "tt_a", ("completed", 4e-5))])
    document = stop_screen.merge("Intro\n=====\n", "aaaa111", first)
    document = stop_screen.merge(document, "bbbb222", second)
    again = stop_screen.section("aaaa111", "Before", [("conversion", "tt_a", ("completed", 4e-5))])
    document = stop_screen.merge(document, "aaaa111", again)
    assert document.startswith("Intro\n=====\n")
    assert document.count("commit aaaa111") == 1
    assert document.count("commit bbbb222") == 1
    assert "stopped at 1.000 us" not in document
    assert "1 of 1 runs completed, 0 stopped." in document


def test_runs_found_in_output_tree(tmp_path):
    run = tmp_path / "cut" / "spec" / "conversion" / "tt_t_cut_40u_vin_fs_0.1"
    run.mkdir(parents=True)
    (run / "run.log").write_text("transient ran to 4E-05 of 4E-05 s\n")
    assert stop_screen.runs(tmp_path) == [("conversion", "tt_t_cut_40u_vin_fs_0.1", run)]
    assert stop_screen.read_run(run) == ("completed", pytest.approx(4e-5))
    assert stop_screen.main([str(tmp_path / "none"), "--commit", "c", "--label", "x", "--doc", str(tmp_path / "d.rst")]) == 1


def test_section_counts_latch_flips():
    results = [("conversion", "tt_a", ("completed", 4e-5)), ("conversion", "tt_b", ("completed", 4e-5))]
    section = stop_screen.section("abc1234", "Screen", results, {"tt_a": 0, "tt_b": 2})
    assert "1 of 2 runs flipped" in section
    assert "completed (40.0 us), 2 latch flips" in section

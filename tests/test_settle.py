import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import settle  # noqa: E402

TAU = 1e-6
START = 2e-6
STEP = 1e-9


def write(path, rows):
    path.write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))
    return path


def exponential(tau=TAU, start=START, stop=20e-6, final=1e-6, initial=0.0):
    rows = []
    for index in range(int(round(stop / STEP)) + 1):
        t = index * STEP
        x = initial if t < start else final + (initial - final) * math.exp(-(t - start) / tau)
        rows.append((t, x))
    return rows


def columns(rows):
    return [t for t, _ in rows], [x for _, x in rows]


# KNOWN ANSWERS

def test_rising_exponential_gives_tau_ln100():
    time, value = columns(exponential())
    assert settle.settle_time(time, value, START) == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_time_constant_twice_as_long_doubles_the_figure():
    time, value = columns(exponential(tau=2 * TAU, stop=40e-6))
    assert settle.settle_time(time, value, START) == pytest.approx(2 * TAU * math.log(100), rel=2e-3)


def test_falling_edge_gives_the_same_time():
    time, value = columns(exponential(initial=2e-6))
    assert settle.settle_time(time, value, START) == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_time_counts_from_the_given_start():
    time, value = columns(exponential())
    assert settle.settle_time(time, value, 0.0) == pytest.approx(START + TAU * math.log(100), rel=2e-3)


def test_wider_band_settles_sooner():
    time, value = columns(exponential())
    assert settle.settle_time(time, value, START, band=0.1) == pytest.approx(TAU * math.log(10), rel=2e-3)


def test_ringing_counts_the_last_entry_into_the_band():
    # In the band by 1 us, out again (5% bump) from 6 us to 8 us, then flat
    rows = []
    for index in range(20001):
        t = index * STEP
        if t < 1e-6:
            x = t / 1e-6
        elif 6e-6 <= t < 8e-6:
            x = 1.05
        else:
            x = 1.0
        rows.append((t, x))
    time, value = columns(rows)
    assert settle.settle_time(time, value, 0.0) == pytest.approx(8e-6, abs=2 * STEP)


# FAILURES

def test_signal_still_moving_at_the_end_fails():
    time, value = columns(exponential(tau=10e-6))
    with pytest.raises(settle.SettleError, match="still moves"):
        settle.settle_time(time, value, START)


def test_signal_that_never_starts_fails_with_a_minimum():
    rows = [(index * STEP, 1e-12) for index in range(20001)]
    time, value = columns(rows)
    with pytest.raises(settle.SettleError, match="below the expected minimum"):
        settle.settle_time(time, value, START, minimum=0.2e-6)


def test_swapped_sign_fails_with_a_minimum():
    time, value = columns([(t, -x) for t, x in exponential()])
    with pytest.raises(settle.SettleError, match="below the expected minimum"):
        settle.settle_time(time, value, START, minimum=0.2e-6)


def test_start_outside_the_run_fails():
    time, value = columns(exponential())
    with pytest.raises(settle.SettleError, match="outside the run"):
        settle.settle_time(time, value, 30e-6)


# COMMAND LINE

def test_command_line_prints_the_figure(tmp_path, monkeypatch, capsys):
    write(tmp_path / "wave.txt", [(t, 5.0, x) for t, x in exponential()])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = settle.main(["wave.txt", "--column", "2", "--start", str(START), "--name", "bias_settle_us"])
    name, value = capsys.readouterr().out.split(" = ")
    assert status == 0 and name == "bias_settle_us"
    assert float(value) == pytest.approx(TAU * math.log(100) * 1e6, rel=2e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert settle.main([str(tmp_path / "absent.txt")]) == 1
    assert capsys.readouterr().out == ""


def test_garbled_file_fails(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", exponential())
    path.write_text(path.read_text()[:5000] + "0.0 nan-ish\n" + path.read_text()[5000:])
    assert settle.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_column_fails(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", exponential())
    assert settle.main([str(path), "--column", "3"]) == 1
    assert capsys.readouterr().out == ""


def test_short_file_fails(tmp_path, capsys):
    path = write(tmp_path / "wave.txt", exponential()[:2])
    assert settle.main([str(path)]) == 1
    assert capsys.readouterr().out == ""


# WORST OF SEVERAL CASES

def late_case(delay=20e-6, tau=2 * TAU):
    """The same step starting delay later, with its own time constant."""
    return exponential(tau=tau, start=START + delay, stop=60e-6)


@pytest.mark.parametrize("late_first", [False, True])
def test_longer_case_gives_the_figure_in_either_order(tmp_path, monkeypatch, capsys, late_first):
    write(tmp_path / "together.txt", exponential())
    write(tmp_path / "late.txt", late_case())
    files = ["together.txt", "late.txt"]
    starts = [str(START), str(START + 20e-6)]
    if late_first:
        files.reverse()
        starts.reverse()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = settle.main(files + ["--start"] + starts + ["--name", "bias_settle_us"])
    name, value = capsys.readouterr().out.split(" = ")
    assert status == 0 and name == "bias_settle_us"
    assert float(value) == pytest.approx(2 * TAU * math.log(100) * 1e6, rel=2e-3)


@pytest.mark.parametrize("late_first", [False, True])
def test_worst_settle_picks_the_longer_case(late_first):
    early = columns(exponential(tau=3 * TAU, stop=60e-6))
    late = columns(late_case(tau=TAU))
    cases = [early + (START,), late + (START + 20e-6,)]
    if late_first:
        cases.reverse()
    worst, times = settle.worst_settle(cases)
    assert worst == pytest.approx(3 * TAU * math.log(100), rel=2e-3)
    assert sorted(times)[0] == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_each_case_counts_from_its_own_start():
    time, value = columns(late_case(tau=TAU))
    worst, _ = settle.worst_settle([(time, value, START + 20e-6)])
    assert worst == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_one_missing_case_fails(tmp_path, capsys):
    path = write(tmp_path / "together.txt", exponential())
    assert settle.main([str(path), str(tmp_path / "late.txt"), "--start", "0", "20e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_one_garbled_case_fails(tmp_path, capsys):
    good = write(tmp_path / "together.txt", exponential())
    bad = write(tmp_path / "late.txt", late_case())
    bad.write_text(bad.read_text()[:3000] + "2.0e-05 **\n")
    assert settle.main([str(good), str(bad), "--start", "0", "20e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_late_case_that_never_starts_fails(tmp_path, capsys):
    good = write(tmp_path / "together.txt", exponential())
    dead = write(tmp_path / "late.txt", [(index * 10 * STEP, 1e-12) for index in range(6001)])
    assert settle.main([str(good), str(dead), "--start", "0", "20e-6", "--min", "0.2e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_start_times_that_do_not_match_the_files_fail(tmp_path, capsys):
    path = write(tmp_path / "together.txt", exponential())
    assert settle.main([str(path), str(path), "--start", "0", "1e-6", "2e-6"]) == 1
    assert capsys.readouterr().out == ""


def test_no_case_fails():
    with pytest.raises(settle.SettleError, match="no case"):
        settle.worst_settle([])

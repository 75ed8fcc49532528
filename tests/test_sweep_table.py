import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import sweep_table as st  # noqa: E402
from test_conversion_figures import latch_rows, latch_text  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def completed_run(folder, flips_at=()):
    folder.mkdir()
    (folder / "run.log").write_text("Circuit: run\n")
    (folder / "conversion_summary.txt").write_text((CASES / "conversion_plus07.txt").read_text())
    changes = [11.2] + list(flips_at)
    (folder / "latch.txt").write_text(latch_text(latch_rows(changes)))


def test_completed_and_stopped_runs(tmp_path):
    completed_run(tmp_path / "tt_vin_fs_0.7", flips_at=[17.2])
    stopped = tmp_path / "slow_cold_vin_fs_-0.47"
    stopped.mkdir()
    (stopped / "run.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 7.7117e-05, timestep = 2.5e-20: cause unrecorded.\n")
    text = st.table(tmp_path)
    assert "7718 (7718); 0.000 %FS; 1 latch flips" in text
    assert "stopped at 77.117 us" in text
    # sorted by corner, then input
    assert text.index("slow_cold") < text.index("* - tt")
    assert "-0.47" in text and "+0.70" in text


def test_run_without_result_fails(tmp_path):
    empty = tmp_path / "tt_vin_fs_0.31"
    empty.mkdir()
    (empty / "run.log").write_text("Circuit: run\n")
    with pytest.raises(st.SweepError):
        st.table(tmp_path)
    assert st.main([str(tmp_path)]) == 1


def test_foreign_folder_and_empty_sweep_fail(tmp_path):
    with pytest.raises(st.SweepError):
        st.table(tmp_path)
    (tmp_path / "notes").mkdir()
    with pytest.raises(st.SweepError):
        st.table(tmp_path)


def test_named_cut_run_is_listed_and_others_still_fail(tmp_path):
    completed_run(tmp_path / "tt_vin_fs_0.7")
    cut = tmp_path / "tt_vin_fs_0.9"
    cut.mkdir()
    (cut / "run.log").write_text("Circuit: run\n")
    with pytest.raises(st.SweepError):
        st.table(tmp_path)
    text = st.table(tmp_path, commit="abc1234", cut=("tt_vin_fs_0.9",))
    assert "no result: the run was ended from outside" in text
    assert "commit abc1234" in text
    with pytest.raises(st.SweepError):
        st.table(tmp_path, cut=("tt_vin_fs_0.9", "tt_vin_fs_0.31"))
    with pytest.raises(st.SweepError):
        st.table(tmp_path, cut=("tt_vin_fs_0.7",))
    assert st.main(["--cut", "tt_vin_fs_0.9", str(tmp_path)]) == 0


def test_run_with_an_error_has_no_result(tmp_path):
    completed_run(tmp_path / "slow_cold_vin_fs_0.31")
    log = tmp_path / "slow_cold_vin_fs_0.31" / "run.log"
    log.write_text("Circuit: run\nError: time reversal (8.2766794e-05->8.276679137e-05) in Icarus Shim VPI!\n")
    text = st.table(tmp_path)
    assert "no result: ngspice reported 'time reversal" in text
    assert "7718 (7718)" not in text

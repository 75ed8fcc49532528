import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import conversion_figures as cf  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"


def test_known_code_and_figures():
    results = cf.figures((CASES / "conversion_plus07.txt").read_text())
    assert results["code_1"] == 7718
    assert results["ideal_code_1"] == 7718
    assert results["error_pct"] == 0
    # 50 + 20 + 10 uA at 1.2 V
    assert results["power_uw"] == pytest.approx(96.0, rel=1e-9)
    assert results["slicing_ratio"] == pytest.approx(50 / 80, rel=1e-9)


def test_two_codes_report_the_worse():
    results = cf.figures((CASES / "conversion_minus07_two_codes.txt").read_text())
    assert results["code_1"] == 7716 and results["ideal_code_1"] == 7718
    assert results["code_2"] == -7730 and results["ideal_code_2"] == -7718
    assert results["error_pct_1"] == pytest.approx(2 / 11026 * 100)
    assert results["error_pct_2"] == pytest.approx(12 / 11026 * 100)
    assert results["error_pct"] == results["error_pct_2"]


def test_worse_code_first():
    text = (CASES / "conversion_minus07_two_codes.txt").read_text()
    swapped = text.replace("bit", "BIT")
    first = [line for line in swapped.splitlines() if line.startswith("BIT") and line.split()[1] == "1"]
    second = [line for line in swapped.splitlines() if line.startswith("BIT") and line.split()[1] == "2"]
    others = [line for line in swapped.splitlines() if not line.startswith("BIT")]
    exchanged = [line.replace(" 1 ", " 2 ", 1) for line in first] + [line.replace(" 2 ", " 1 ", 1) for line in second]
    results = cf.figures("\n".join(others + exchanged).replace("BIT", "bit"))
    # -7730 is now the first code, judged against +0.7 FS
    assert results["code_1"] == -7730
    assert results["error_pct_1"] == pytest.approx((7730 + 7718) / 11026 * 100)
    assert results["error_pct"] == results["error_pct_1"]


def test_twos_complement_and_bit_order():
    vdd = 1.2
    levels = [vdd] + [0.0] * 15          # bit 15 alone
    assert cf.code_from_levels(levels, vdd) == -32768
    levels = [0.0] * 15 + [vdd]          # bit 0 alone
    assert cf.code_from_levels(levels, vdd) == 1


def test_error_scale_and_sign():
    # 22 codes is 0.2% of full scale with vref equal to full scale
    assert cf.error_pct(7740, 0.7, 0.5, 0.5) == pytest.approx(0.19953, rel=1e-4)
    assert cf.error_pct(-7718, 0.7, 0.5, 0.5) == pytest.approx(2 * 7718 / 11026 * 100)
    # a reference twice full scale doubles the error of one code
    assert cf.error_pct(1, 0.0, 1.0, 0.5) == pytest.approx(2 * cf.error_pct(1, 0.0, 0.5, 0.5))


def test_power_uses_the_delivered_current():
    assert cf.power_uw([-10e-6, -20e-6, -30e-6], 1.2) == pytest.approx(72.0)
    with pytest.raises(cf.SummaryError):
        cf.power_uw([10e-6, 0.0, 0.0], 1.2)


def test_slicing_ratio_order():
    assert cf.slicing_ratio(-50e-6, -80e-6) == pytest.approx(0.625)
    assert cf.slicing_ratio(-80e-6, -50e-6) == pytest.approx(1.6)
    with pytest.raises(cf.SummaryError):
        cf.slicing_ratio(-50e-6, 0.0)


def test_half_level_bit_fails():
    text = (CASES / "conversion_plus07.txt").read_text().replace("bit3 1 0.0", "bit3 1 0.6")
    with pytest.raises(cf.SummaryError):
        cf.figures(text)


@pytest.mark.parametrize("damage", ["drop_bit", "garble", "no_header", "empty"])
def test_missing_or_garbled_summary_fails(damage, tmp_path):
    text = (CASES / "conversion_plus07.txt").read_text()
    if damage == "drop_bit":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("bit7 "))
    elif damage == "garble":
        text = text.replace("i_ana 1 -2e-05", "i_ana 1 nan?")
    elif damage == "no_header":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("vdd"))
    else:
        text = ""
    path = tmp_path / "summary.txt"
    path.write_text(text)
    assert cf.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert cf.main([str(tmp_path / "absent.txt")]) == 1


def latch_rows(changes, strobes=(10, 20, 30), resets=(15, 25, 35), vdd=1.2, end=40):
    """Rows as read_latch returns them: a bit that toggles at each change, clkc high from each
    strobe for 3 units, strobe_b high from each reset for 2 units, sampled every 0.5 units."""
    rows = []
    for step in range(int(end / 0.5) + 1):
        t = step * 0.5
        bit = sum(t > c for c in changes) % 2
        clkc = any(s < t <= s + 3 for s in strobes)
        reset = any(r < t <= r + 2 for r in resets)
        rows.append((t, bit * vdd, clkc * vdd, reset * vdd))
    return rows


def test_latch_flips_counts_changes_after_reset_only():
    # inside the windows 10-15 and 20-25, outside at 17.2 and 26.2
    assert cf.latch_flips(latch_rows([11.2, 17.2, 21.2, 26.2]), 1.2) == 2
    # the same changes in the other order of inside and outside
    assert cf.latch_flips(latch_rows([16.2, 21.2, 27.2, 31.2]), 1.2) == 2


def test_latch_flips_ignores_start_up_and_counts_each_edge():
    assert cf.latch_flips(latch_rows([3.2]), 1.2) == 0
    assert cf.latch_flips(latch_rows([3.2, 12.2]), 1.2) == 0
    # a pulse during reset is two changes of the bit
    assert cf.latch_flips(latch_rows([16.2, 17.2]), 1.2) == 2


def test_latch_record_read_and_garbled(tmp_path):
    text = "1e-9 0 1e-9 1.2 1e-9 0\n2e-9 1.2 2e-9 1.2 2e-9 0\n"
    rows = cf.read_latch(text)
    assert rows[1] == (2e-9, 1.2, 1.2, 0.0)
    with pytest.raises(cf.SummaryError):
        cf.read_latch(text + "3e-9 1.2 3e-9\n")
    with pytest.raises(cf.SummaryError):
        cf.latch_flips(latch_rows([12.2], strobes=()), 1.2)


def latch_text(rows, start=12.2e-6, unit=1e-6):
    """wrdata lines of latch rows, their time axis moved into the conversion of conversion_plus07
    (which starts at 12.1 us and ends at its valid, 112.1 us)."""
    return "".join(f"{start + t * unit} {b} {start + t * unit} {c} {start + t * unit} {r}\n" for t, b, c, r in rows)


def test_missing_latch_record_fails(tmp_path, capsys):
    summary = tmp_path / "conversion_summary.txt"
    summary.write_text((CASES / "conversion_plus07.txt").read_text())
    assert cf.main([str(summary), str(tmp_path / "latch.txt")]) == 1
    (tmp_path / "latch.txt").write_text(latch_text(latch_rows([11.2, 17.2])))
    assert cf.main([str(summary), str(tmp_path / "latch.txt")]) == 0
    assert "latch_flips = 1" in capsys.readouterr().out


def test_latch_flips_only_count_inside_the_conversion():
    summary = (CASES / "conversion_plus07.txt").read_text()
    rows = latch_rows([11.2, 17.2, 26.2], end=120)
    # moved early, the change at 17.2 falls before the conversion starts at 12.1 us
    assert cf.conversion_latch_flips(summary, latch_text(rows, start=-6.0e-6)) == 1
    assert cf.latch_flips(cf.read_latch(latch_text(rows, start=-6.0e-6)), 1.2) == 2
    # moved late, the change at 26.2 falls after the valid at 112.1 us
    assert cf.conversion_latch_flips(summary, latch_text(rows, start=87.0e-6)) == 1

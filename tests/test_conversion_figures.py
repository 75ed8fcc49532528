import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
import conversion_figures as cf  # noqa: E402

CASES = pathlib.Path(__file__).parent / "cases"
SUMMARY = (CASES / "conversion_plus07.txt").read_text()
BIAS = str(CASES / "conversion_bias.txt")
PERIOD = 6.66667e-07


def test_known_code_and_figures():
    results = cf.figures((CASES / "conversion_plus07.txt").read_text())
    assert results["code_1"] == 7718
    assert results["ideal_code_1"] == 7718
    assert results["error_pct"] == 0
    # 50 + 20 + 10 uA at 1.2 V
    assert results["power_uw"] == pytest.approx(96.0, rel=1e-9)
    assert results["slicing_ratio"] == pytest.approx(50 / 80, rel=1e-9)
    # valid at 112.1 us, released at 7 us
    assert results["first_code_us"] == pytest.approx(112.1 - 7.0, rel=1e-6)


def test_wrong_code_shows():
    # bit 0 set adds one code
    results = cf.figures(SUMMARY.replace("bit0 1 0.0", "bit0 1 1.2"))
    assert results["code_1"] == 7719
    assert results["error_pct"] == pytest.approx(1 / 11026 * 100)


def test_two_codes_report_the_worse():
    results = cf.figures((CASES / "channel_switch_two_codes.txt").read_text())
    assert results["code_1"] == 7716 and results["ideal_code_1"] == 7718
    assert results["code_2"] == -7730 and results["ideal_code_2"] == -7718
    assert results["error_pct_1"] == pytest.approx(2 / 11026 * 100)
    assert results["error_pct_2"] == pytest.approx(12 / 11026 * 100)
    assert results["error_pct"] == results["error_pct_2"]


def test_worse_code_first():
    text = (CASES / "channel_switch_two_codes.txt").read_text()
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


@pytest.mark.parametrize("damage", ["drop_bit", "garble", "no_header", "no_release", "zero_release",
                                    "garbled_release", "empty"])
def test_missing_or_garbled_summary_fails(damage, tmp_path):
    text = SUMMARY
    if damage == "drop_bit":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("bit7 "))
    elif damage == "garble":
        text = text.replace("i_ana 1 -2e-05", "i_ana 1 nan?")
    elif damage == "no_header":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("vdd"))
    elif damage == "no_release":
        text = text.replace("t_release 7e-06\n", "")
    elif damage == "zero_release":
        text = text.replace("t_release 7e-06", "t_release 0")
    elif damage == "garbled_release":
        text = text.replace("t_release 7e-06", "t_release seven")
    else:
        text = ""
    assert text != SUMMARY or damage == "empty"
    path = tmp_path / "summary.txt"
    path.write_text(text)
    (tmp_path / "latch.txt").write_text(latch_text(latch_rows([11.2])))
    assert cf.main([str(path), str(tmp_path / "latch.txt"), BIAS]) == 1


def test_release_after_the_code_fails():
    with pytest.raises(cf.SummaryError):
        cf.figures(SUMMARY.replace("t_release 7e-06", "t_release 2e-04"))


def test_missing_file_fails(tmp_path):
    assert cf.main([str(tmp_path / "absent.txt")]) == 1


# BIAS AFTER THE RELEASE
def averaged_settle(tau):
    """Settling of period means of 1 - exp(-t/tau): the mean lags one period."""
    shrink = tau / PERIOD * (1 - math.exp(-PERIOD / tau))
    return tau * math.log(100 * shrink) + PERIOD


def bias_file(tmp_path, tau, extra=lambda t: 0.0):
    path = tmp_path / "bias.txt"
    rows = []
    t = 0.0
    while t < 60e-6:
        level = 0.0 if t < 7e-6 else 1e-6 * (1 - math.exp(-(t - 7e-6) / tau))
        rows.append(f"{t:.9e} {level + extra(t):.9e}")
        t += 1e-9
    path.write_text("\n".join(rows) + "\n")
    return str(path)


def test_bias_known_answer():
    # 1 uA with a 0.5 us time constant from the release at 7 us
    assert cf.bias_settle_us(SUMMARY, BIAS) == pytest.approx(averaged_settle(0.5e-6) * 1e6, rel=0.05)


def test_release_time_is_the_reference():
    later = SUMMARY.replace("t_release 7e-06", "t_release 8e-06")
    assert cf.figures(later)["first_code_us"] == pytest.approx(112.1 - 8.0, rel=1e-6)
    # the same waveform seen from 1 us later
    assert cf.bias_settle_us(later, BIAS) == pytest.approx(averaged_settle(0.5e-6) * 1e6 - 1.0, rel=0.1)


def test_slow_bias_scales(tmp_path):
    fast = cf.bias_settle_us(SUMMARY, bias_file(tmp_path, 1e-6))
    slow = cf.bias_settle_us(SUMMARY, bias_file(tmp_path, 2e-6))
    assert fast == pytest.approx(averaged_settle(1e-6) * 1e6, rel=0.05)
    assert slow == pytest.approx(averaged_settle(2e-6) * 1e6, rel=0.05)
    assert slow > 1.8 * fast


def test_edge_kicks_are_not_settling(tmp_path):
    # a 3% dip lasting 2 ns at every clock edge
    kick = lambda t: -0.03e-6 if (t % PERIOD) < 2e-9 and t > 7e-6 else 0.0
    assert cf.bias_settle_us(SUMMARY, bias_file(tmp_path, 0.5e-6, kick)) == pytest.approx(
        averaged_settle(0.5e-6) * 1e6, rel=0.05)


def test_late_step_fails(tmp_path):
    # the level moves by 4% near the end of the run
    step = lambda t: 0.04e-6 if t > 57e-6 else 0.0
    with pytest.raises(cf.settle.SettleError):
        cf.bias_settle_us(SUMMARY, bias_file(tmp_path, 0.5e-6, step))


def test_bias_that_never_starts_fails(tmp_path):
    dead = tmp_path / "dead.txt"
    dead.write_text("".join(f"{i * 1e-7:.6e} 1e-12\n" for i in range(1200)))
    with pytest.raises(cf.settle.SettleError):
        cf.bias_settle_us(SUMMARY, str(dead))


def test_missing_or_garbled_bias_record_fails(tmp_path, capsys):
    summary = tmp_path / "conversion_summary.txt"
    summary.write_text(SUMMARY)
    latch = tmp_path / "latch.txt"
    latch.write_text(latch_text(latch_rows([11.2])))
    assert cf.main([str(summary), str(latch), str(tmp_path / "absent_bias.txt")]) == 1
    garbled = tmp_path / "garbled_bias.txt"
    garbled.write_text(pathlib.Path(BIAS).read_text().replace("1.000000000e-06\n", "one\n", 1))
    assert cf.main([str(summary), str(latch), str(garbled)]) == 1
    assert cf.main([str(summary), str(latch), BIAS]) == 0
    out = capsys.readouterr().out
    assert "first_code_us = 105.1" in out and "bias_settle_us = " in out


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
    summary.write_text(SUMMARY)
    assert cf.main([str(summary), str(tmp_path / "latch.txt"), BIAS]) == 1
    (tmp_path / "latch.txt").write_text(latch_text(latch_rows([11.2, 17.2])))
    assert cf.main([str(summary), str(tmp_path / "latch.txt"), BIAS]) == 0
    assert "latch_flips = 1" in capsys.readouterr().out


def test_latch_flips_only_count_inside_the_conversion():
    summary = (CASES / "conversion_plus07.txt").read_text()
    rows = latch_rows([11.2, 17.2, 26.2], end=120)
    # moved early, the change at 17.2 falls before the conversion starts at 12.1 us
    assert cf.conversion_latch_flips(summary, latch_text(rows, start=-6.0e-6)) == 1
    assert cf.latch_flips(cf.read_latch(latch_text(rows, start=-6.0e-6)), 1.2) == 2
    # moved late, the change at 26.2 falls after the valid at 112.1 us
    assert cf.conversion_latch_flips(summary, latch_text(rows, start=87.0e-6)) == 1

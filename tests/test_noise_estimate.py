import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import noise_estimate as ne  # noqa: E402

BOLTZMANN = 1.380649e-23
CHOPPED = "onoise_total_n.xcore.x1.xm_in2.nsg13_lv_pmos_flicker"
UNCHOPPED = "onoise_total_n.xcore.x1.xm_casn2.nsg13_lv_nmos_flicker"


def write_run(folder, totals, extra=None):
    """One ngspice 'print all' file for each phase and slice count."""
    for (phase, count), total in totals.items():
        lines = [f"onoise_total = {total:.10e}", "inoise_total = 1.0e+03"]
        lines += [f"{name} = {value:.10e}" for name, value in (extra or {}).items()]
        (folder / f"noise_{phase}_{count}.txt").write_text("\n".join(lines) + "\n")


# WEIGHTING

def test_weight_sums():
    four, one = ne.weight_sums()
    assert (four, one) == (953749, 137825)
    assert len(ne.cycle_weights()) == 148
    assert ne.cycle_weights()[0] == 148 and ne.cycle_weights()[-1] == 1


def test_equal_variances():
    # sqrt(1e-8 * 1091574) / 11026
    assert ne.input_noise_uvrms(1e-8, 1e-8) == pytest.approx(9.4756, rel=1e-4)
    assert ne.input_noise_uvrms(2e-8, 2e-8) == pytest.approx(13.4005, rel=1e-4)


def test_four_and_one_slice_weights_not_swapped():
    assert ne.input_noise_uvrms(1e-8, 0.0) == pytest.approx(8.8573, rel=1e-4)
    assert ne.input_noise_uvrms(0.0, 1e-8) == pytest.approx(3.3670, rel=1e-4)
    assert ne.input_noise_uvrms(2e-8, 1e-8) == pytest.approx(12.971, rel=1e-4)
    assert ne.input_noise_uvrms(1e-8, 2e-8) == pytest.approx(10.056, rel=1e-4)


def test_negative_variance_fails():
    with pytest.raises(ValueError):
        ne.input_noise_uvrms(-1e-8, 1e-8)


# RUN FOLDER

def test_phases_add_and_chopped_flicker_is_removed(tmp_path):
    # phi1 1e-4 V and phi2 2e-4 V rms a cycle, less 1e-4 V of chopped flicker in each
    totals = {("phi1", 4): 1.0e-4 * math.sqrt(2), ("phi2", 4): math.sqrt(5e-8),
              ("phi1", 1): 1.0e-4 * math.sqrt(2), ("phi2", 1): math.sqrt(5e-8)}
    write_run(tmp_path, totals, {CHOPPED: 1.0e-4, UNCHOPPED: 3.0e-5})
    figure, unchopped = ne.estimate(tmp_path)
    assert figure == pytest.approx(ne.input_noise_uvrms(5e-8, 5e-8), rel=1e-9)
    assert unchopped == pytest.approx(ne.input_noise_uvrms(1.8e-9, 1.8e-9), rel=1e-9)


def test_repeated_flicker_names_add(tmp_path):
    (tmp_path / "run.txt").write_text(
        f"onoise_total = 3e-4\n{CHOPPED} = 1e-4\n{CHOPPED} = 1e-4\n"
    )
    variance, _ = ne.split_variance(ne.read_totals(tmp_path / "run.txt"))
    assert variance == pytest.approx(9e-8 - 2e-8, rel=1e-9)


def test_slice_counts_not_swapped(tmp_path):
    totals = {("phi1", 4): 2e-4, ("phi2", 4): 2e-4, ("phi1", 1): 1e-4, ("phi2", 1): 1e-4}
    write_run(tmp_path, totals)
    figure, _ = ne.estimate(tmp_path)
    assert figure == pytest.approx(ne.input_noise_uvrms(8e-8, 2e-8), rel=1e-9)


def test_main_prints_figure(tmp_path, capsys):
    totals = {(p, c): 1e-4 for p in ("phi1", "phi2") for c in (4, 1)}
    write_run(tmp_path, totals)
    assert ne.main(["noise_estimate.py", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    match = re.search(r"^input_uvrms = (\S+)$", out, re.M)
    assert match and float(match.group(1)) == pytest.approx(13.4005, rel=1e-3)
    for line in out.splitlines():
        if "=" in line:
            assert re.match(r"^\w+ = [-+.0-9eE]+$", line)


def test_missing_file_fails(tmp_path):
    totals = {(p, c): 1e-4 for p in ("phi1", "phi2") for c in (4, 1)}
    write_run(tmp_path, totals)
    (tmp_path / "noise_phi2_1.txt").unlink()
    assert ne.main(["noise_estimate.py", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    totals = {(p, c): 1e-4 for p in ("phi1", "phi2") for c in (4, 1)}
    write_run(tmp_path, totals)
    (tmp_path / "noise_phi1_4.txt").write_text("onoise_total = nan\n")
    assert ne.main(["noise_estimate.py", str(tmp_path)]) == 1
    (tmp_path / "noise_phi1_4.txt").write_text("Error: no such vector\n")
    assert ne.main(["noise_estimate.py", str(tmp_path)]) == 1


def test_empty_folder_fails(tmp_path):
    assert ne.main(["noise_estimate.py", str(tmp_path)]) == 1


# METHOD ON PHI1

def kit_header(pdk_root):
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    libs = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]
    lines = [f".lib {models / 'models' / name} {section}" for name, section in libs]
    lines += [".temp 27", ".param vdd=1.2 vref=0.5 vcm=0.6"]
    init = ["set ng_nomodcheck"] + [
        f"osdi {models / 'osdi' / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
    ]
    return "\n".join(lines), "\n".join(init)


def test_phi1_noise_is_2kt_over_cs1(tmp_path):
    """The noise bench in phi1 must give 2kT/Cs1 for the pair."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed, so the phi1 noise check can't run")
    pdk_root = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    if not (pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models").is_dir():
        pytest.fail(f"IHP SG13G2 models not found under PDK_ROOT={pdk_root}")

    header, init = kit_header(pdk_root)
    bench = (ROOT / "benches" / "noise.spice").read_text().replace("$ROOT", str(ROOT))
    body = bench[bench.index("\n") + 1 : bench.index(".control")]
    devices = {"tgn": "xm_sinp.nsg13_lv_nmos", "tgp": "xm_sipp.nsg13_lv_pmos", "top": "xm_tcp.nsg13_lv_nmos"}
    prints = "\n".join(f"print @n.xperiphery.{name}[gds]" for name in devices.values())
    deck = "\n".join([
        "* phi1 noise across Cs1",
        header,
        f".include {ROOT / 'circuits' / 'ota_slice.spice'}",
        f".include {ROOT / 'circuits' / 'bias.spice'}",
        body,
        ".control",
        "op",
        prints,
        "noise v(ncs1) vins dec 20 1k 10g",
        "print onoise_total",
        ".endc",
        ".end",
    ])
    (tmp_path / "phi1.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(init + "\n")
    run = subprocess.run([ngspice, "-b", "phi1.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-2000:]

    def value(name):
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        assert match, f"{name} missing from the ngspice output"
        return float(match.group(1))

    conductance = {key: value(f"@n.xperiphery.{name}[gds]") for key, name in devices.items()}
    measured = value("onoise_total") ** 2

    # Cs1 is four 8.12 um units: 1.5 fF/um^2 and 40 aF/um of edge at the typical corner
    unit = 1.5e-15 * 8.12**2 + 40e-18 * 4 * 8.12
    cs1 = 4 * unit
    kt = BOLTZMANN * 300.15
    # The kit scales PMOS channel thermal noise by fnto = 1.85 and NMOS by 1. With 50 Ohm of
    # source, the two switches and Cs1 in one loop, each element adds its share of kT/C.
    gate = conductance["tgn"] + conductance["tgp"]
    excess = (conductance["tgn"] + 1.85 * conductance["tgp"]) / gate
    resistance = [50.0, 1 / gate, 1 / conductance["top"]]
    factor = (resistance[0] + excess * resistance[1] + resistance[2]) / sum(resistance)
    expected = 2 * kt / cs1 * factor
    assert measured == pytest.approx(expected, rel=0.05)


def test_extracted_core_chopped_devices():
    netlist = (ROOT / "tests" / "cases" / "extracted_core_excerpt.spice").read_text()
    names = ne.extracted_chopped(netlist)
    chopped = {f"onoise_total_n.xcore.x{index}" for index in (0, 1, 2, 3, 4, 5, 6, 8)}
    assert {name.rsplit(".", 1)[0] for name in names} == chopped

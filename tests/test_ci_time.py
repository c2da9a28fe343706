import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

from allquiet import measure, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ci_time", ROOT / "tools" / "ci_time.py")
ci_time = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_time)


def record(path, cpu, wall, peak):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"{cpu} {wall} {peak}\n")


def test_usage_sums_sessions_by_stage_bench_and_corner(tmp_path):
    record(tmp_path / "spec/model/typical/mixer/frozen_0/frozen.cpu", 120.0, 60.0, 250000)
    record(tmp_path / "spec/model/typical/gain/mixer_tran.cpu", 30.0, 90.0, 100000)
    record(tmp_path / "spec/model/slow_cold/gain/mixer_tran.cpu", 45.0, 50.0, 90000)
    record(tmp_path / "spec/mixer_tran/slow_cold_temp_105.0_vdd_1.08/large/mixer_tran.cpu", 200.0, 210.0, 30000)
    record(tmp_path / "spec/mixer_tran/slow_cold/small/mixer_tran.cpu", 100.0, 110.0, 40000)
    record(tmp_path / "faults/bleeder_on_quad_bias/run/spec/model/fast_hot/gain/mixer_tran.cpu", 10.0, 11.0, 5000)
    (tmp_path / "spec/startup/typical_ramp_us_1.0_temp_-40.0").mkdir(parents=True)
    totals, unrecorded = ci_time.usage(tmp_path)
    assert totals[("spec", "model", "typical")] == ci_time.Usage(2, 150.0, 90.0, 250000)
    assert totals[("spec", "model", "slow_cold")] == ci_time.Usage(1, 45.0, 50.0, 90000)
    # an at case belongs to its corner; the longest session and the peak come from either order
    assert totals[("spec", "mixer_tran", "slow_cold")] == ci_time.Usage(2, 300.0, 210.0, 40000)
    assert totals[("bleeder_on_quad_bias", "model", "fast_hot")] == ci_time.Usage(1, 10.0, 11.0, 5000)
    assert unrecorded == [("spec", "startup", "typical")]


def test_corner_of_a_run_folder():
    assert ci_time.corner_of("slow_cold_sample_12") == "slow_cold"
    assert ci_time.corner_of("fast_hot") == "fast_hot"
    with pytest.raises(measure.MeasurementError):
        ci_time.corner_of("nokit_corner")


def test_garbled_or_missing_records_fail(tmp_path):
    for text in ("12.5 3.0\n", "12.5 three 100\n", "-1 2 3\n", "1 2 3 4\n"):
        path = tmp_path / "run.cpu"
        path.write_text(text)
        with pytest.raises(measure.MeasurementError):
            ci_time.read_record(path)
    with pytest.raises(measure.MeasurementError):
        ci_time.read_record(tmp_path / "absent.cpu")
    with pytest.raises(measure.MeasurementError):
        ci_time.usage(tmp_path / "empty")
    result = subprocess.run([sys.executable, ROOT / "tools" / "ci_time.py", str(tmp_path / "empty")],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "holds no bench runs" in result.stderr


def test_run_records_the_session(tmp_path):
    spice.run("* record\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n", tmp_path, "small")
    cpu, wall, peak = ci_time.read_record(tmp_path / "small.cpu")
    assert 0 <= cpu <= wall + 1.0
    assert wall < 60 and peak > 1000
    # a failed session leaves its record too
    with pytest.raises(spice.SimulationError):
        spice.run("* broken\nr1 a 0\n.control\nop\n.endc\n.end\n", tmp_path, "broken")
    assert (tmp_path / "broken.cpu").is_file()
    assert os.path.getsize(tmp_path / "broken.log") > 0

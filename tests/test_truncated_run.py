import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_truncated_large_signal_run_prints_no_figure(tmp_path):
    copy = tmp_path / "project"
    (copy / "benches").mkdir(parents=True)
    shutil.copy(ROOT / "benches" / "mixer_tran.sp", copy / "benches")
    patch = ROOT / "tests" / "cases" / "truncated_large_run.patch"
    subprocess.run(["patch", "-p1", "--batch", "-i", str(patch)], cwd=copy, check=True, capture_output=True)
    result = subprocess.run(
        [sys.executable, ROOT / "benches" / "mixer_tran.py", "--corner", "typical",
         "--deck", str(copy / "benches" / "mixer_tran.sp"), "--folder", str(tmp_path / "run")],
        capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "=" not in result.stdout
    assert "before its stop time" in result.stderr

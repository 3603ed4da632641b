import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def post(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches/oplog.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)


@pytest.mark.parametrize("case, code", [("fallback_run.log", 1), ("clean_run.log", 0)])
def test_transient_operating_point_fails_the_run(tmp_path, case, code):
    shutil.copy(ROOT / "tests/cases" / case, tmp_path / "run.log")
    result = post(tmp_path)
    assert result.returncode == code
    assert ("error:" in result.stdout) == (code == 1)


def test_missing_log_fails(tmp_path):
    assert post(tmp_path).returncode == 1

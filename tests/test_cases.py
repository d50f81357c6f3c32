import subprocess
import sys
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def test_cases_match_generator(tmp_path):
    subprocess.run([sys.executable, str(CASES / "generate.py"), str(tmp_path)], check=True, timeout=60)
    written = sorted(path.name for path in tmp_path.glob("*.raw"))
    committed = sorted(path.name for path in CASES.glob("*.raw"))
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_bytes() == (CASES / name).read_bytes(), f"{name} differs, rerun generate.py"

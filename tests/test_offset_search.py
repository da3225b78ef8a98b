"""benches/offset_search.sp on an ideal comparator of known offset (tests/cases/offset_comparator.sp)."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "offset_comparator.sp"
SEARCH = ROOT / "benches" / "offset_search.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is needed")


def search(tmp_path, offset_mv, case=CASE):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"offset search test\n.param off={offset_mv}\n.include {case}\n.include {SEARCH}\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    return result.returncode, values


def test_positive_offset(tmp_path):
    code, values = search(tmp_path, 3)
    assert code == 0
    assert values["offset_mv"] == pytest.approx(3.0, abs=0.01)
    assert values["offset_abs_mv"] == pytest.approx(3.0, abs=0.01)


def test_negative_offset_keeps_its_sign(tmp_path):
    code, values = search(tmp_path, -7)
    assert code == 0
    assert values["offset_mv"] == pytest.approx(-7.0, abs=0.01)
    assert values["offset_abs_mv"] == pytest.approx(7.0, abs=0.01)


def test_offset_beyond_the_bracket_fails(tmp_path):
    code, values = search(tmp_path, 80)
    assert code != 0
    assert "offset_mv" not in values


def test_swapped_outputs_fail(tmp_path):
    swapped = tmp_path / "swapped.sp"
    swapped.write_text(CASE.read_text().replace("BOUT out", "BOUT outx").replace("BOUTB outb", "BOUTB out")
                       .replace("BOUT outx", "BOUT outb"))
    code, values = search(tmp_path, 3, swapped)
    assert code != 0
    assert "offset_mv" not in values


def test_missing_output_fails(tmp_path):
    missing = tmp_path / "missing.sp"
    missing.write_text("\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("BOUTB")))
    code, values = search(tmp_path, 3, missing)
    assert code != 0
    assert "offset_mv" not in values

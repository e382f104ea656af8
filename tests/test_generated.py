"""The bench data files are what their generators in tools/gen/ write (netlists and decks are
written by hand; review D4).

Each generator is run into a temporary directory (--out DIR) and every file it writes must equal
the committed file byte for byte. A generator that fails to run fails its test.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

GENERATED = {
    # bench data (PWL sources) included by benches/ser4.sp and benches/deser_r1.sp
    "gen_prbs_pwl.py": ["benches/data/ser4_prbs7.spice", "benches/data/deser_r1_streams.spice"],
}


@pytest.mark.parametrize("script", sorted(GENERATED))
def test_generator_reproduces_committed_files(script, tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "gen" / script), "--out", str(tmp_path)],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, f"{script} failed:\n{run.stdout}\n{run.stderr}"
    for rel in GENERATED[script]:
        made = tmp_path / rel
        assert made.is_file(), f"{script} did not write {rel}"
        assert made.read_bytes() == (ROOT / rel).read_bytes(), \
            f"{rel} differs from what tools/gen/{script} writes (run it, or fix the generator)"


@pytest.mark.parametrize("script", sorted(GENERATED))
def test_generated_files_say_so(script):
    for rel in GENERATED[script]:
        second = (ROOT / rel).read_text(encoding="utf-8").split("\n")[1]
        assert second.startswith(("* Generated ", "* Bench data written by ")) \
            and f"tools/gen/{script}" in second, rel


def test_every_generator_is_tested():
    scripts = {p.name for p in (ROOT / "tools" / "gen").glob("gen_*.py")}
    assert scripts == set(GENERATED)

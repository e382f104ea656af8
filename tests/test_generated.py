"""The generated netlists and benches are what their generators in tools/gen/ write.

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
    "gen_deser4.py": ["spice/rx/deser4.spice"],
    "gen_deser_ld.py": ["spice/rx/deser_ld.spice"],
    "gen_prbs_pwl.py": ["benches/ser4.sp", "benches/deser_r1.sp"],   # their PRBS7 blocks
    "gen_grs_predrv.py": ["spice/tx/grs_predrv.spice"],
    "gen_grs_driver.py": ["spice/tx/grs_driver.spice"],
    "gen_txdrv_bench.py": ["benches/txdrv.sp"],
    "gen_dly_line.py": ["spice/clk/dly_line.spice"],
    "gen_clk_amp.py": ["spice/clk/clk_amp.spice"],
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
        assert second.startswith("* Generated ") and f"tools/gen/{script}" in second, rel


def test_every_generator_is_tested():
    scripts = {p.name for p in (ROOT / "tools" / "gen").glob("gen_*.py")}
    assert scripts == set(GENERATED)

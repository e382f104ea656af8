"""The real-number model's self-test (build/model/tb_selftest, built by `make model`).

Known answers: bit 0's pad and front-end nets against the bench's own RK4 integration of the
channel's and front end's state equations with unequal launch levels (a swapped level, a wrong
sign, a factor of 2 or a misplaced delay fails it), Q(x) of the margin estimate at known
points, and the margin estimate's bathtub on triangle eyes (equal UIs, a smaller UI first and
last, with jitter). A parameter file that is missing, garbled, short of a name or carrying an unknown name
must end the run with a non-zero exit.
"""
from __future__ import annotations

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SELFTEST = ROOT / "build" / "model" / "tb_selftest"
CASES = ROOT / "tests" / "cases"


def run(*args: str) -> subprocess.CompletedProcess:
    assert SELFTEST.exists(), f"{SELFTEST} is missing: run `make model` first"
    return subprocess.run([str(SELFTEST), *args, "+verilator+coverage+file+/dev/null"],
                          capture_output=True, text=True, timeout=600)


def test_known_answers():
    r = run(f"+params={CASES / 'model_kat_params.txt'}", "+case=kat")
    assert r.returncode == 0, r.stdout + r.stderr
    assert "kat_failures = 0" in r.stdout
    # every check was made: four Q(x) points, six of the bathtub and the two nets
    assert r.stdout.count(" ok") == 12, r.stdout


def test_missing_file_fails():
    r = run(f"+params={CASES / 'no_such_params.txt'}", "+case=kat")
    assert r.returncode != 0


def test_garbled_value_fails():
    r = run(f"+params={CASES / 'model_params_garbled.txt'}", "+case=kat")
    assert r.returncode != 0
    assert "does not read" in r.stdout + r.stderr


def test_unknown_name_fails():
    r = run(f"+params={CASES / 'model_params_unknown.txt'}", "+case=kat")
    assert r.returncode != 0
    assert "unknown parameter ch_td_ps" in r.stdout + r.stderr


def test_missing_name_fails():
    r = run(f"+params={CASES / 'model_params_missing.txt'}", "+case=kat")
    assert r.returncode != 0
    assert "ck_div_s missing" in r.stdout + r.stderr

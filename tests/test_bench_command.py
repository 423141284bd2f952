"""`conserve bench` with the corner words users type: corner names, process names, a mix, a wrong word."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from conserve import netlist

ROOT = Path(__file__).resolve().parents[1]


def bench(*args, cwd=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "conserve", "bench", *args], cwd=cwd, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    netlist.write(ROOT / "sizes/za8t.json", folder / "za8t.spice")
    return folder


def corners_printed(stdout):
    return [line.split()[0] for line in stdout.splitlines()[1:] if line.strip()]


def test_process_names_run_their_three_temperatures(cells):
    done = bench("hold", "--corner", "ff,tt", "--netlist", str(cells), "--jobs", "2")
    assert done.returncode == 0, done.stderr
    assert corners_printed(done.stdout) == ["ff_m40", "ff_27", "ff_125", "tt_m40", "tt_27", "tt_125"]


def test_corner_names_and_a_mix(cells):
    done = bench("hold", "--corner", "ss_m40,fs", "--netlist", str(cells), "--jobs", "2")
    assert done.returncode == 0, done.stderr
    assert corners_printed(done.stdout) == ["ss_m40", "fs_m40", "fs_27", "fs_125"]


@pytest.mark.parametrize("word", ["nokit", "ff,nokit"])
def test_a_wrong_corner_fails_with_one_line(word):
    done = bench("hold", "--corner", word)
    assert done.returncode != 0 and done.stdout == ""
    lines = [line for line in done.stderr.splitlines() if line.strip()]
    assert len(lines) == 1 and "unknown corner 'nokit'" in lines[0]

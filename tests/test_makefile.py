"""The README's first command builds what the lane bench reads before it runs."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def dry_run(target, folder):
    environment = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))
    done = subprocess.run(["make", "-n", "-B", "--no-print-directory", target], cwd=folder, env=environment,
                          capture_output=True, text=True, check=True)
    return done.stdout.splitlines()


def first_line(lines, start):
    """The first command that starts with start, after any variable settings ahead of it."""
    found = [number for number, line in enumerate(lines)
             if line.lstrip().startswith(start) or f"=1 {start}" in line]
    assert found, f"no line starts with {start!r}"
    return found[0]


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The sources that make reads, with no build folder beside them."""
    folder = tmp_path_factory.mktemp("clean")
    shutil.copy(ROOT / "Makefile", folder)
    for name in ("mk", "rtl", "model", "verif", "train", "layout", "piro", "dev", "signoff", "tests/cases"):
        shutil.copytree(ROOT / name, folder / name)
    return folder


def test_lane_builds_model_and_layout_before_the_bench(clean_tree):
    assert not (clean_tree / "build").exists()
    lines = dry_run("lane", clean_tree)
    bench = first_line(lines, "signoff sim signoff/piro.toml lane")
    assert first_line(lines, "verilator --cc") < bench
    assert first_line(lines, "magic ") < bench


def test_lane_installs_the_python_packages_first(clean_tree):
    lines = dry_run("lane", clean_tree)
    assert first_line(lines, "python3 -m pip install") < first_line(lines, "verilator --cc")


def test_a_block_bench_builds_the_layout_too(clean_tree):
    lines = dry_run("bench-afe", clean_tree)
    assert first_line(lines, "magic ") < first_line(lines, "signoff sim signoff/piro.toml afe")

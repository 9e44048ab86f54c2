import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# name: (mean, span); a plain mean of the wrap case would give 51 and a plain span 127
EXPECTED = {"steady": (40, 0), "dither": (41, 6), "wrap": (0, 6), "wrap_low": (127, 2), "wrap_high": (0, 2),
            "walk": (2, 20)}


@pytest.fixture(scope="module")
def circle(tmp_path_factory):
    compiler = shutil.which("g++") or shutil.which("c++")
    if compiler is None:
        pytest.skip("no C++ compiler")
    program = tmp_path_factory.mktemp("circle") / "code_circle"
    subprocess.run([compiler, "-std=c++17", "-O1", "-Wall", "-Werror", f"-I{ROOT / 'verif' / 'bench'}",
                    str(ROOT / "tests" / "cases" / "code_circle.cpp"), "-o", str(program)], check=True)
    output = subprocess.run([str(program)], check=True, capture_output=True, text=True).stdout
    return {name: (int(mean), int(span)) for name, mean, span in (line.split() for line in output.splitlines())}


@pytest.mark.parametrize("name", EXPECTED)
def test_mean_and_span_around_the_circle(circle, name):
    assert circle[name] == EXPECTED[name]

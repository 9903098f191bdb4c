# ------------------------------------------------------------------------------
# test_faults.py      Planted faults on a copy of the package
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"


def copy_package(folder):
    shutil.copytree(ROOT / "atterm", folder / "atterm",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "spec", folder / "spec")
    return {path: path.read_text() for path in (folder / "atterm").rglob("*")
            if path.is_file()}


def apply(folder, name):
    return subprocess.run(["patch", "-p1", "--batch", "--forward",
                           "-i", str(FAULTS / f"{name}.patch")],
                          cwd=folder, capture_output=True, text=True)


def run_case(folder, test):
    env = dict(os.environ, PYTHONPATH=str(folder))
    where = subprocess.run([sys.executable, "-c",
                            "import atterm.matrix; print(atterm.matrix.__file__)"],
                           cwd=folder, env=env, capture_output=True, text=True)
    assert Path(where.stdout.strip()).is_relative_to(folder), where.stdout + where.stderr
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           f"{ROOT / 'tests' / 'test_cases.py'}::{test}"],
                          cwd=folder, env=env, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# matrix_transposed
# ------------------------------------------------------------------------------
def test_matrix_transposed_is_marked_deliberate():
    text = (FAULTS / "matrix_transposed.patch").read_text()
    assert text.startswith("Deliberate test bug")
    assert text.index("Deliberate test bug") < text.index("--- a/")


def test_matrix_transposed_applies_and_changes_a_line(tmp_path):
    before = copy_package(tmp_path)
    result = apply(tmp_path, "matrix_transposed")
    assert result.returncode == 0, result.stdout + result.stderr
    changed = [path for path, text in before.items() if path.read_text() != text]
    assert changed == [tmp_path / "atterm" / "matrix.py"]
    old = before[changed[0]].splitlines()
    new = changed[0].read_text().splitlines()
    assert len(old) == len(new)
    assert sum(a != b for a, b in zip(old, new)) >= 1
    assert (ROOT / "atterm" / "matrix.py").read_text() == before[changed[0]]


def test_matrix_transposed_fails_the_non_reciprocal_case(tmp_path):
    clean = tmp_path / "clean"
    faulty = tmp_path / "faulty"
    copy_package(clean)
    copy_package(faulty)
    assert apply(faulty, "matrix_transposed").returncode == 0

    result = run_case(clean, "test_non_reciprocal")
    assert result.returncode == 0, result.stdout + result.stderr
    result = run_case(faulty, "test_non_reciprocal")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "1 failed" in result.stdout
    assert "analytic_charge" in result.stdout

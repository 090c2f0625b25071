"""The Makefile from a clean tree: every target that simulates builds the layouts and the logic
it needs before its first signoff run (design-review finding R: `make` stopped in a fresh clone
with no build/gds/tdac_array.gds)."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIM_TARGETS = ["main", "bench", "logic-bench", "atest-offset", "plots", "model-mc", "crossings",
               "signoff"]


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """The project's tracked files alone, as a fresh clone has them (no build/)."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                           capture_output=True).stdout.decode().split("\0")
    dst = tmp_path_factory.mktemp("clone")
    for f in filter(None, files):
        os.makedirs(dst / os.path.dirname(f), exist_ok=True)
        shutil.copy2(os.path.join(ROOT, f), dst / f)
    assert not (dst / "build").exists()
    return dst


def dry_run(tree, target):
    out = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    return out.stdout.splitlines()


def first(lines, needle):
    hits = [i for i, line in enumerate(lines) if needle in line]
    return hits[0] if hits else None


@pytest.mark.parametrize("target", SIM_TARGETS)
def test_builds_before_simulating(clean_tree, target):
    lines = dry_run(clean_tree, target)
    sim = first(lines, "signoff ")
    assert sim is not None, f"make -n {target} runs no signoff command"
    blocks = sorted(f[:-3] for f in os.listdir(clean_tree / "layout") if f.endswith(".py"))
    assert blocks, "no layout scripts"
    for block in blocks:
        built = first(lines, f"layout/{block}.py")
        assert built is not None and built < sim, f"{target}: {block}'s layout not built first"
    logic = first(lines, "rtl/synth.tcl")
    assert logic is not None and logic < sim, f"{target}: the logic not built first"


def test_layout_rule_builds_each_script(clean_tree):
    lines = dry_run(clean_tree, "layout")
    for f in os.listdir(clean_tree / "layout"):
        if f.endswith(".py"):
            assert first(lines, f"layout/{f}") is not None, f


def test_dry_run_fails_on_missing_script(clean_tree):
    """A layout key with no script behind it is an error, not a silent skip."""
    out = subprocess.run(["make", "-n", "build/gds/missing_block.gds"], cwd=clean_tree,
                         capture_output=True, text=True)
    assert out.returncode != 0

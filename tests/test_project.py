# Project files

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# Build the forbidden paths from pieces so that this file does not name them.
FORBIDDEN = [".." + "/shared", "/work" + "/shared"]

IGNORED_EXAMPLES = [
    "build/gds/matched_inverter.gds",
    "inverter.spef",
    "inverter.def",
    "magic.log",
    "inverter.gds",
    "inverter.gds2",
    "inverter.oas",
    "tran.raw",
    "ilistack/__pycache__/tech.cpython-311.pyc",
    "ilistack.egg-info/PKG-INFO",
    ".pytest_cache/README.md",
]

KEPT_EXAMPLES = [
    "ilistack/tech.py",
    "ilistack/templates/cell.tcl.j2",
    "signoff/pending",
    "tests/faults/missing_dummies.patch",
    "xschem/matched_inverter.sch",
]


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return result


def project_files():
    if git("rev-parse", "--git-dir").returncode != 0:
        pytest.fail("the project is not a git work tree, so its files cannot be listed")

    # List the tracked files, or the files git would add when nothing is committed yet.
    if git("rev-parse", "--verify", "--quiet", "HEAD").returncode == 0:
        listing = git("ls-files")
    else:
        listing = git("ls-files", "--cached", "--others", "--exclude-standard")
    assert listing.returncode == 0, listing.stderr
    files = [ROOT / name for name in listing.stdout.splitlines() if name]
    assert files, "git lists no project files"
    return files


def files_naming(files, needles):
    found = []
    for path in files:
        if not path.is_file():
            continue
        text = path.read_bytes()
        for needle in needles:
            if needle.encode() in text:
                found.append(f"{path.name}: {needle}")
    return found


def is_ignored(path):
    result = git("check-ignore", "--quiet", "--no-index", path)
    assert result.returncode in (0, 1), result.stderr
    return result.returncode == 0


def test_readme_names_the_two_commands_and_signoff():
    print("checking README.md for make, make test and signoff")
    text = (ROOT / "README.md").read_text()
    assert "`make`" in text
    assert "`make test`" in text
    assert "signoff run" in text
    assert "SIGNOFF PASS" in text


@pytest.mark.parametrize("path", IGNORED_EXAMPLES)
def test_gitignore_hides_build_outputs(path):
    print(f"checking that git ignores {path}")
    assert is_ignored(path), f"{path} is not ignored"


@pytest.mark.parametrize("path", KEPT_EXAMPLES)
def test_gitignore_keeps_sources(path):
    print(f"checking that git keeps {path}")
    assert not is_ignored(path), f"{path} is ignored"


def test_no_project_file_names_the_shared_folder():
    files = project_files()
    print(f"searching {len(files)} project files for the shared folder")
    found = files_naming(files, FORBIDDEN)
    assert not found, "files name the shared folder: " + ", ".join(found)


def test_search_finds_a_planted_name(tmp_path):
    print("planting each forbidden path in a scratch file")
    for needle in FORBIDDEN:
        planted = tmp_path / "planted.md"
        planted.write_text(f"rsync -rl {needle}/lock/ .\n")
        assert files_naming([planted], FORBIDDEN) == [f"planted.md: {needle}"]


def test_search_passes_a_clean_file(tmp_path):
    print("searching a scratch file that names no shared folder")
    clean = tmp_path / "clean.md"
    clean.write_text("signoff run signoff/primitives.toml\nsignoff/primitives.limits.toml is a locked copy\n")
    assert files_naming([clean], FORBIDDEN) == []


def test_readme_equation_example_gives_the_hand_gm():
    text = (ROOT / "README.md").read_text()
    blocks = [block for block in re.findall(r"```python\n(.*?)```", text, re.S) if "equations." in block]
    assert len(blocks) == 1, f"expected one equation example in README.md, found {len(blocks)}"
    names = {}
    exec(blocks[0], names)

    # Take 54.7 nA / 25.865 mV x (1/1.67 + 1/1.23) by hand
    print(f"README's Gm example gives {names['gm'] * 1e6:.4f} uS")
    assert names["gm"] == pytest.approx(2.9858e-6, rel=1e-3)


def test_readme_example_builds_its_cells(tmp_path):
    text = (ROOT / "README.md").read_text()
    blocks = [block for block in re.findall(r"```python\n(.*?)```", text, re.S) if "build_cells" in block]
    assert len(blocks) == 2, f"expected two drawing examples in README.md, found {len(blocks)}"

    # Run the second example as the first one's continuation, as the README reads
    assert all('"build/mine"' in block for block in blocks)
    example = "\n".join(blocks)
    script = tmp_path / "my_cells.py"
    script.write_text(example.replace('"build/mine"', repr(str(tmp_path / "mine"))))
    print(f"running the README's example into {tmp_path / 'mine'}")
    result = subprocess.run([sys.executable, str(script)], cwd=ROOT, capture_output=True, text=True,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ("my_n", "my_inverter", "my_pair", "my_load", "my_resistor", "my_ring"):
        for folder, suffix in (("gds", "gds"), ("mag", "mag"), ("netlist", "spice")):
            assert (tmp_path / "mine" / folder / f"{name}.{suffix}").is_file()
    netlist = (tmp_path / "mine" / "netlist" / "my_inverter.spice").read_text()
    assert ".subckt my_n d g s b" in netlist and ".subckt my_p d g s b" in netlist


# Pending list

def placeholder_rows(text):
    """Return the keys of the pending list that stand for no one item: a wildcard or a bare miss prefix."""
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key = line.split()[0]
        if "*" in key or key.startswith(("ilistack:miss:", "ilistack:crossing:")):
            found.append(key)
    return found


def test_pending_list_holds_no_placeholder():
    text = (ROOT / "signoff" / "pending").read_text()
    print(f"checking {len(text.splitlines())} lines of signoff/pending for placeholder rows")
    assert placeholder_rows(text) == []
    assert placeholder_rows("ilistack:miss:*   nothing fails under it\n") == ["ilistack:miss:*"]
    assert placeholder_rows("primitives:lvs:ring_*   tool: a row for every ring\n") == ["primitives:lvs:ring_*"]


# Studies

def study_imports(path, names):
    """Return the names of other studies that a study script imports."""
    found = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(?:from\s+(\w+)\s+import|import\s+(\w+))", line)
        if match and (match.group(1) or match.group(2)) in names - {path.stem}:
            found.append(match.group(1) or match.group(2))
    return found


def test_no_study_imports_another(tmp_path):
    scripts = sorted((ROOT / "study").glob("*.py"))
    names = {path.stem for path in scripts}
    print(f"reading the imports of {len(scripts)} study scripts")
    for path in scripts:
        assert study_imports(path, names) == [], f"{path.name} imports another study"
    planted = tmp_path / "equations.py"
    planted.write_text("import math\nimport sizing  # noqa: E402\nfrom bias_range import restore\n")
    assert study_imports(planted, names) == ["sizing", "bias_range"]

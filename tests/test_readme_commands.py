import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT


def readme_commands():
    """the make commands of the README's table of set-up commands"""
    text = (ROOT / "README.md").read_text()
    section = text[text.index("## Use"):]
    return re.findall(r"^\| `(make [\w-]+)` \|", section, re.M)


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """the tracked files of the work tree, with no build folder"""
    tree = tmp_path_factory.mktemp("clean")
    files = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    return tree


def configuration(tree, path):
    """a configuration with its included files merged, as lists of cells and benches"""
    data = tomllib.loads((tree / path).read_text())
    merged = {"cell": list(data.get("cell", [])), "bench": list(data.get("bench", []))}
    if "include" in data:
        included = configuration(tree, data["include"])
        merged["cell"] += included["cell"]
        merged["bench"] += included["bench"]
    return merged


def built_files(tree, path, bench=None):
    """files under build/ that a configuration, or one of its benches, reads"""
    data = configuration(tree, path)
    benches = [entry for entry in data["bench"] if bench is None or entry["name"] == bench]
    cells = {cell["name"]: cell for cell in data["cell"]}
    names = set()
    for entry in benches:
        wanted = entry.get("cell", list(cells) if "deck" in entry else [])
        for cell in [wanted] if isinstance(wanted, str) else wanted:
            layout = cells[cell].get("layout", "")
            if layout.startswith("build/"):
                names.add(layout)
        if "deck" in entry:
            names.update(re.findall(r"\$ROOT/(build/[\w./-]+)", (tree / entry["deck"]).read_text()))
        for key in ("command", "post"):
            names.update(re.findall(r"\b(build/[\w./-]+)", entry.get(key, "")))
    return names


def test_readme_names_the_two_commands():
    assert readme_commands() == ["make staircase", "make check"]


@pytest.mark.parametrize("command", readme_commands())
def test_dry_run_builds_every_file_its_configurations_read(clean_tree, command):
    result = subprocess.run(command.split() + ["-n"], cwd=clean_tree, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    runs = [(index, line) for index, line in enumerate(lines) if re.search(r"\bsignoff (sim|run)\b", line)]
    assert runs, f"{command} runs no signoff"

    missing = []
    for index, line in runs:
        before = "\n".join(lines[:index])
        simulated = re.search(r"signoff sim (?:-j \S+ )?(signoff/\S+\.toml) (\w+)", line)
        if simulated:
            wanted = built_files(clean_tree, simulated.group(1), simulated.group(2))
        else:
            configs = {name for name in re.findall(r"signoff/[\w/]+\.toml", "\n".join(lines))
                       if not name.endswith(".limits.toml")}
            wanted = set().union(*(built_files(clean_tree, name) for name in configs))
        missing += sorted(name for name in wanted if name not in before)
    assert not missing, f"{command} never builds {missing}"

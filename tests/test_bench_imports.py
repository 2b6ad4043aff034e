import ast
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# the benches that signoff runs, the scripts that lean on them and the model's fit
BENCHES = {name: f"bench/{name}.py" for name in ("ring", "pfdcp", "div", "bias", "win", "model", "start", "cal", "loop",
                                                 "noise", "swaps", "lock_full", "lock_full_model", "cycles_model")}
BENCHES |= {"logic_bench": "tb/logic_bench.py", "fit": "model/fit.py"}
SHARED = {name: f"bench/{name}.py" for name in ("compare", "decks", "fitted", "measure", "sim")}
LOWER = ("fit", "noise")  # a bench may import these while they import no bench
COMMANDS = {"make -s logic": "logic_bench"}
RUN_COMMAND = re.compile(r"^python3 bench/run\.py (\w+)$")


def imported(text):
    """Top-level names of the modules that TEXT imports anywhere, by import or from-import lines and by
    importlib.import_module or __import__ on a literal name."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            if node.level or node.module is None:
                raise ValueError(f"relative import on line {node.lineno}")
            found.add(node.module.split(".")[0])
        elif isinstance(node, ast.Call) and node.args and isinstance(node.args[0], ast.Constant):
            called = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", None)
            if called in ("import_module", "__import__"):
                found.add(str(node.args[0].value).split(".")[0])
    return found


def bench_imports(texts):
    """(importer, imported) for every bench that a module of TEXTS, {name: source}, imports, less the benches of
    LOWER that import no bench themselves."""
    graph = {name: (imported(text) & set(BENCHES)) - {name} for name, text in texts.items()}
    lower = {name for name in LOWER if name in graph and not graph[name]}
    return sorted((name, other) for name, others in graph.items() for other in others if other not in lower)


def sources():
    return {name: (ROOT / path).read_text() for name, path in {**BENCHES, **SHARED}.items()}


def planted(texts, name, line):
    """TEXTS with LINE added to NAME inside a function of its own, as a late import would sit."""
    return {**texts, name: texts[name] + f"\n\ndef planted():\n    {line}\n"}


# THE PROJECT'S OWN FILES

def test_no_bench_imports_another():
    assert bench_imports(sources()) == []


def test_the_lower_benches_are_imported_and_import_no_bench():
    texts = sources()
    assert "noise" in imported(texts["model"]) and "fit" in imported(texts["loop"])
    assert not imported(texts["noise"]) & set(BENCHES) and not imported(texts["fit"]) & set(BENCHES)


def test_every_signoff_bench_is_checked():
    config = tomllib.loads((ROOT / "signoff" / "pll.toml").read_text())
    tree = ast.parse((ROOT / "bench" / "run.py").read_text())
    modules = next(ast.literal_eval(node.value) for node in tree.body
                   if isinstance(node, ast.Assign) and [target.id for target in node.targets] == ["MODULES"])
    commands = [bench["command"] for bench in config["bench"]]
    assert commands
    for command in commands:
        found = RUN_COMMAND.match(command)
        name = modules[found[1]] if found else COMMANDS.get(command)
        assert name in BENCHES, f"the bench command {command!r} runs no module that the check reads"


# PLANTED IMPORTS

def test_a_planted_import_inside_a_function_is_caught():
    assert bench_imports(planted(sources(), "start", "import loop")) == [("start", "loop")]


def test_a_planted_from_import_is_caught():
    assert bench_imports(planted(sources(), "cal", "from ring import body")) == [("cal", "ring")]


def test_a_planted_import_by_name_is_caught():
    texts = planted(sources(), "swaps", 'importlib.import_module("lock_full")')
    assert bench_imports(texts) == [("swaps", "lock_full")]


def test_a_lower_bench_that_imports_a_bench_is_no_longer_lower():
    assert bench_imports(planted(sources(), "noise", "import pfdcp")) == [("model", "noise"), ("noise", "pfdcp")]
    found = bench_imports(planted(sources(), "fit", "import div"))
    assert ("fit", "div") in found and ("loop", "fit") in found and ("fitted", "fit") in found


def test_a_shared_module_that_imports_a_bench_is_caught():
    assert bench_imports(planted(sources(), "decks", "import ring")) == [("decks", "ring")]


# READING IMPORTS

def test_imports_at_every_depth_give_their_top_names():
    text = "import os.path as p\nfrom numpy import linalg\n\n\ndef late():\n    import loop\n    __import__('ring.x')\n"
    assert imported(text) == {"os", "numpy", "loop", "ring"}


def test_garbled_text_fails():
    with pytest.raises(SyntaxError):
        imported("def broken(:\n    import loop\n")


def test_relative_import_fails():
    with pytest.raises(ValueError):
        imported("from . import loop\n")


def test_a_missing_bench_file_fails(monkeypatch):
    monkeypatch.setitem(BENCHES, "gone", "bench/gone.py")
    with pytest.raises(FileNotFoundError):
        sources()

import importlib
from pathlib import Path

import pytest

BENCHES = sorted(path.stem for path in (Path(__file__).resolve().parent.parent / "benches").glob("*.py")
                 if path.stem != "__init__")


@pytest.mark.parametrize("name", BENCHES)
def test_bench_script_imports_and_has_main(name):
    module = importlib.import_module(f"benches.{name}")
    assert callable(getattr(module, "main", None))


def test_bench_scripts_are_found():
    assert {"loop", "model", "ring", "quadrature", "logic"} <= set(BENCHES)

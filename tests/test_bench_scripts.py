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


def test_loop_bench_refuses_a_looser_spur_tolerance(tmp_path):
    loop = importlib.import_module("benches.loop")
    with pytest.raises(ValueError):
        loop.main(["--corner", "tt", "--folder", str(tmp_path), "--spur-reltol", "1e-2"])
    with pytest.raises(ValueError):
        loop.main(["--corner", "tt", "--folder", str(tmp_path), "--spur-reltol", "0"])

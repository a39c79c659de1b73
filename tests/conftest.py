import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def script(name, path):
    """A project script that is run by path, imported as a module."""
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def trim():
    return script("trim", "benches/trim.py")


@pytest.fixture(scope="session")
def model_bench():
    return script("model_bench", "benches/model.py")


@pytest.fixture(scope="session")
def flow():
    return script("flow", "benches/flow.py")


@pytest.fixture(scope="session")
def plots():
    return script("plots", "doc/plots.py")


@pytest.fixture
def cases():
    return ROOT / "tests" / "cases"

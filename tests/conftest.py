import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

from rastel.tech import kit_file


@pytest.fixture(scope="session")
def repository():
    return Path(__file__).resolve().parent.parent


@pytest.fixture
def magic():
    def run(script: Path, cwd: Path) -> str:
        assert shutil.which("magic"), "magic is not on PATH"
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit_file("magic", "sky130A.magicrc")), str(script)]
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=600,
                                stdin=subprocess.DEVNULL)
        assert result.returncode == 0, result.stdout + result.stderr
        return result.stdout

    return run


def load_script(path: Path, name: str):
    """A script of the project that is not in the package, loaded as a module."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def post(repository):
    return load_script(repository / "benches" / "post.py", "post")


@pytest.fixture(scope="session")
def sizing(repository):
    return load_script(repository / "scripts" / "sizing.py", "sizing")


@pytest.fixture(scope="session")
def script(repository):
    """Loads a script of the project by its path from the repository's root."""
    return lambda path, name: load_script(repository / path, name)


def refused_in_one_line(make, message):
    """The constructor raises ParameterError with the message, on one line."""
    from rastel import ParameterError

    with pytest.raises(ParameterError) as caught:
        make()
    assert message in str(caught.value)
    assert "\n" not in str(caught.value)

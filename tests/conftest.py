import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))


@pytest.fixture
def figures(capsys):
    """Runs a script's main on one input and returns its `name = number` lines as a dict."""
    def run(main, path):
        assert main([str(path)]) == 0
        printed = {}
        for line in capsys.readouterr().out.splitlines():
            name, value = line.split(" = ")
            printed[name] = float(value)
        return printed
    return run

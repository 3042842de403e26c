import os
import shutil
import sys

import pytest

TESTS = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(TESTS, "cases")
sys.path.insert(0, os.path.dirname(TESTS))
sys.path.insert(0, CASES)


@pytest.fixture
def case(tmp_path):
    """Copy of a folder of tests/cases, so that a command may write beside its inputs."""
    def copy(name):
        target = tmp_path / name
        shutil.copytree(os.path.join(CASES, name), target)
        return str(target)
    return copy


def figures(text):
    """Parse ``name = number`` lines into a dict of floats."""
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    return values

# Run records of the studies

import sys

import pytest

from ilistack.record import tool_version
from ilistack.spice import SimulationError


def test_tool_version_reads_the_first_group():
    print("reading a version from a tool's output")
    command = [sys.executable, "-c", "print('nokit 1.2.3 build 7')"]
    assert tool_version(command, r"^nokit (\S+)") == "1.2.3"


@pytest.mark.parametrize("command, pattern", [
    (["nokit-version-tool"], r"(\S+)"),
    ([sys.executable, "-c", "print('no number here')"], r"^nokit (\S+)"),
], ids=["missing tool", "garbled output"])
def test_tool_version_fails_without_a_version(command, pattern):
    print(f"expecting no version from {command[0]}")
    with pytest.raises(SimulationError):
        tool_version(command, pattern)
    with pytest.raises(ValueError):
        tool_version(command, pattern, ValueError)

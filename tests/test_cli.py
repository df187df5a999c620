import subprocess
import sys

import pytest

from jeslad import cli


def run(*args):
    return subprocess.run([sys.executable, "-m", "jeslad", *args], capture_output=True, text=True)


@pytest.mark.parametrize("command", [name for name, _ in cli.COMMANDS if name not in cli.RUNNERS])
def test_unbuilt_command_refuses(command):
    result = run(command, "--anything")
    assert result.returncode != 0
    assert result.stderr.strip() == f"jeslad {command}: not built yet"
    assert result.stdout == ""


def test_no_command_is_an_error():
    result = run()
    assert result.returncode == 2
    assert "a command is required" in result.stderr


def test_unknown_command_is_an_error():
    result = run("fit-mismatches")
    assert result.returncode == 2
    assert "invalid choice" in result.stderr


def test_option_without_command_is_an_error():
    result = run("--device", "nokit")
    assert result.returncode == 2
    assert "invalid choice: 'nokit'" in result.stderr


def test_version():
    result = run("--version")
    assert result.returncode == 0
    assert result.stdout.startswith("jeslad ")

"""The kit check that .ci/run uses: a kit that is not installed fails clearly."""
import os
import subprocess

CHECK = os.path.join(os.path.dirname(__file__), "..", "tools", "check_kit")


def run(*args):
    return subprocess.run([CHECK, *args], capture_output=True, text=True)


def test_missing_kit_fails_with_its_name():
    result = run("nokit")
    assert result.returncode == 1
    assert "kit nokit is not installed" in result.stderr


def test_no_kit_named_fails():
    result = run()
    assert result.returncode == 2
    assert "no kit named" in result.stderr


def test_installed_kit_passes():
    result = run("sky130A")
    assert result.returncode == 0, result.stderr

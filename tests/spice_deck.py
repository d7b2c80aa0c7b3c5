"""Runs a small ngspice deck written by a test and reads the figures it echoes."""

import re
import subprocess


def run(tmp_path, text, timeout=120):
    path = tmp_path / "deck.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=timeout)
    return result.stdout


def figures(stdout, names):
    """NAME = VALUE lines whose name matches the pattern names, as floats."""
    return {name: float(value) for name, value in re.findall(rf"^({names}) = (\S+)$", stdout, re.M)}

import re
import shutil
import subprocess

import pytest


def run_deck(folder, deck):
    """runs a deck through plain ngspice in folder; returns the run and its printed figures"""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         timeout=300)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", run.stdout, re.M))
    return run, {name: float(value) for name, value in figures.items()}


def with_header(deck, header):
    """header lines put after a deck's title line, where signoff puts its own"""
    title, body = deck.split("\n", 1)
    return "\n".join([title, *header, body])

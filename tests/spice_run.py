"""Runs a deck in ngspice with the kit's set-up and reads the `name = number` lines that it prints."""

import os
import pathlib
import re
import shutil
import subprocess


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set: point it at the folder that holds ihp-sg13g2"
    folder = pathlib.Path(root) / "ihp-sg13g2"
    assert (folder / "libs.tech" / "ngspice" / ".spiceinit").is_file(), f"no ngspice set-up in {folder}"
    return folder


def models():
    return kit() / "libs.tech" / "ngspice"


def run_deck(folder, text, timeout=300):
    """The finished process and the figures it printed."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(models() / ".spiceinit", folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text(text)
    result = subprocess.run([ngspice, "-b", str(deck)], capture_output=True, text=True, cwd=folder,
                            env=dict(os.environ, PDK="ihp-sg13g2"), timeout=timeout)
    found = {}
    for line in result.stdout.splitlines():
        if match := re.match(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line.strip()):
            found[match[1]] = float(match[2])
    return result, found

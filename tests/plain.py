"""Plain ngspice batch decks for second opinions, apart from uxsf.spice."""

import os
import re
import subprocess


def ngspice(folder, lines):
    """Run a deck in batch mode and return every printed name = value, in order."""
    folder.mkdir(parents=True, exist_ok=True)
    # ngspice starts two OpenMP threads unless its init file says otherwise
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text("\n".join(lines + [".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                          text=True, timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = done.stdout + done.stderr
    (folder / "deck.log").write_text(output)
    assert done.returncode == 0, output[-2000:]
    assert not re.search(r"\berror\b|failed!", output, re.I), output[-2000:]
    values = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", output,
                                  re.M | re.I):
        values.setdefault(name.lower(), []).append(float(value))
    return values

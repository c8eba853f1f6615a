# Post-script runs for the bench tests

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def post(script, *arguments, signoff_dir=None):
    """Run a post script as signoff does and return its exit code and all it printed."""
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = str(signoff_dir)
    result = subprocess.run([sys.executable, str(script), *map(str, arguments)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def figures(text, names):
    """Return the 'name = number' lines as signoff would read them, requiring exactly the given names."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match.group(1) not in found, f"{match.group(1)} is printed twice"
            found[match.group(1)] = float(match.group(2))
    assert sorted(found) == sorted(names), f"judged lines {sorted(found)}, expected {sorted(names)}"
    return found

"""Post scripts run as signoff runs them"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def run_post(module, folder):
    print(f"{module} on {folder}")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", module], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def figures(text):
    pairs = (line.split("=") for line in text.splitlines() if "=" in line)
    return {name.strip(): float(value) for name, value in pairs}

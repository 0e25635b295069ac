"""Plotting set-up shared by the plot scripts."""

import importlib
import subprocess
import sys


def pyplot():
    """Return matplotlib.pyplot on the Agg back end, installing matplotlib when it is missing."""
    try:
        matplotlib = importlib.import_module("matplotlib")
    except ImportError:
        print("plotting: matplotlib is missing, installing it with pip", flush=True)
        subprocess.run([sys.executable, "-m", "pip", "install", "-q", "matplotlib"], check=True)
        matplotlib = importlib.import_module("matplotlib")
    matplotlib.use("Agg")
    return importlib.import_module("matplotlib.pyplot")

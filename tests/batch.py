import shutil
import subprocess
from pathlib import Path


def ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not on PATH")
    path = Path(folder) / "deck.sp"
    path.write_text(deck)
    run = subprocess.run(
        ["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True
    )
    log = run.stdout + run.stderr
    if run.returncode != 0 or "error" in log.lower():
        raise RuntimeError(f"ngspice failed on {path}:\n{log}")
    return log

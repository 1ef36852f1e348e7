# ngspice run folders

import os
import shutil
import subprocess
from pathlib import Path

from drylay import tech


class SimulationError(RuntimeError):
    pass


def kit_environment():
    """The environment of a run: this kit, whatever the machine's default PDK is."""
    environment = dict(os.environ, PDK=tech.KIT)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    return environment


def run(folder, deck, text):
    """Write a deck into its own folder beside the kit's .spiceinit, run it in batch and return its output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    environment = kit_environment()
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not installed")

    # copy the kit's start-up file, which loads the OSDI models
    spiceinit = Path(environment["PDK_ROOT"]) / tech.KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimulationError(f"no {spiceinit}; set PDK_ROOT to the folder that holds {tech.KIT}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / deck).write_text(text)

    # run in batch and keep the log
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{folder / deck}: ngspice exited with {result.returncode} (see {folder / 'ngspice.log'})")
    return output

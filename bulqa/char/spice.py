# ------------------------------------------------------------------------------
# spice.py : ngspice runs in their own folders
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from bulqa import kit
from bulqa.char.corners import Corner

ERROR_LINE = re.compile(r"^.*\b(error|aborted|failed)\b.*$", re.I | re.M)
RECORD = re.compile(r"^@(\S+)((?:[ \t]+\S+)*)[ \t]*$", re.M)


class SimulationError(RuntimeError):
    """A failed or unreadable ngspice run; the message is one line."""


def header(corner: Corner, title: str) -> list[str]:
    """Title, models, temperature and supply of a deck at this corner."""
    models = kit.root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    if not models.is_file():
        raise kit.SetupError(f"kit file missing: {models}")
    return [
        f"* {title}",
        f".lib {models} {corner.mos_section}",
        f".temp {corner.temp}",
        f".param vdd={corner.vdd}",
    ]


def prepare(folder: Path) -> None:
    """An empty run folder holding the kit's .spiceinit, set to one thread."""
    spiceinit = kit.kit_file("libs.tech/ngspice/.spiceinit")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")


def run(deck: str, folder: Path, label: str) -> str:
    """Run one deck in a new folder; the output with every record line."""
    prepare(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT,
                       PDK_ROOT=str(kit.root().parent))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{label}: ngspice did not start ({error.strerror})") from None
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode != 0:
        raise SimulationError(f"{label}: ngspice exit status {result.returncode}")
    found = ERROR_LINE.search(output)
    if found:
        raise SimulationError(f"{label}: ngspice reported '{found.group(0).strip()}'")
    return output


def records(output: str, tag: str, names: tuple[str, ...], label: str) -> dict[tuple[int, ...], dict[str, float]]:
    """Lines '@tag i j name=value ...' keyed by their indices.

    Every line of the tag must carry exactly the given names with numbers.
    """
    table = {}
    for match in RECORD.finditer(output):
        if match.group(1) != tag:
            continue
        words = match.group(2).split()
        indices = tuple(int(word) for word in words if word.isdigit())
        pairs = [word.split("=", 1) for word in words if not word.isdigit()]
        try:
            values = {name: float(value) for name, value in pairs}
        except ValueError:
            raise SimulationError(f"{label}: unreadable record '{match.group(0).strip()}'") from None
        if tuple(values) != names or len(indices) + len(pairs) != len(words):
            raise SimulationError(f"{label}: garbled record '{match.group(0).strip()}'")
        if indices in table:
            raise SimulationError(f"{label}: record @{tag} {indices} twice")
        table[indices] = values
    return table

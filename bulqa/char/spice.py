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


# Characterisation transients. Node charges here are a few fC, under
# ngspice's default chgtol of 10 fC, so a chgtol of 1e-17 C lets the
# truncation-error test set the step on each edge. Gear's rule, because the
# trapezoidal rule rings in a capacitor's current, and the leakage read at
# the end of a window came out at 0.15 uA for INV_X1's 51 pA. TMAX_PS keeps
# the slew of a slow edge, read between time points, within 0.1 %
# (doc/characterisation.rst section 1.3).
SOLVER   = ".options method=gear reltol=3e-4 chgtol=1e-17 trtol=1"
TSTEP_PS = 1
TMAX_PS  = 50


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


def char_header(corner: Corner, title: str) -> list[str]:
    """Header of a characterisation deck: that of header() and the solver options."""
    return header(corner, title) + [SOLVER]


def tran(stop_ns: float) -> str:
    """The transient line of a characterisation run that ends at stop_ns."""
    return f"tran {TSTEP_PS}p {stop_ns:.6g}n 0 {TMAX_PS}p"


def prepare(folder: Path) -> None:
    """An empty run folder holding the kit's .spiceinit, set to one thread."""
    spiceinit = kit.kit_file("libs.tech/ngspice/.spiceinit")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")


def _environment() -> dict[str, str]:
    return dict(os.environ, OMP_NUM_THREADS="1", PDK=kit.KIT, PDK_ROOT=str(kit.root().parent))


def run(deck: str, folder: Path, label: str) -> str:
    """Run one deck in a new folder; the output with every record line."""
    prepare(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    environment = _environment()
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


def subcircuit(path: Path, cell: str, any_case: bool = False) -> tuple[list[str], list[tuple[int, str]]]:
    """The .subckt line's words and the numbered statements inside it.

    Raises ValueError with a one-line reason for a missing or binary file, a
    missing subcircuit or one without .ends.
    """
    if not path.is_file():
        raise ValueError(f"{cell}: no netlist {path} (run signoff extract, or give --netlist)")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text netlist") from None

    header, body = None, []
    for number, line in logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if header is None:
            if first == ".subckt" and len(words) > 1 and \
                    (words[1].lower() == cell.lower() if any_case else words[1] == cell):
                header = words
            continue
        if first.startswith(".ends"):
            return header, body
        body.append((number, line))
    if header is None:
        raise ValueError(f"{path}: holds no .subckt {cell}")
    raise ValueError(f"{path}: .subckt {cell} has no .ends")


def logical_lines(text: str) -> list[tuple[int, str]]:
    """Netlist statements with '+' continuations joined and comments dropped, with line numbers."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line[0] in "*$":
            continue
        if line[0] == "+" and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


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


def complete_records(output: str, tag: str, names: tuple[str, ...], label: str,
                     expected: set[tuple[int, ...]], what: str) -> dict[tuple[int, ...], dict[str, float]]:
    """The records of a tag, which must be exactly those of the expected indices."""
    table = records(output, tag, names, label)
    missing = sorted(expected ^ set(table))
    if missing:
        raise SimulationError(f"{label}: no record, or one too many, of {what} {missing[:3]}")
    return table


# ------------------------------------------------------------------------------
# Stepped sessions
# ------------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode, fed its control lines one step at a time.

    A search chooses its next run from the last one, so the lines cannot be
    written ahead into the deck. Every line sent is kept in commands.sp beside
    the deck, and the whole output in run.log.
    """

    def __init__(self, deck: str, folder: Path, label: str):
        prepare(folder)
        (folder / "deck.sp").write_text(deck)
        self.folder, self.label = folder, label
        self.sent: list[str] = []
        self.output: list[str] = []
        self.count = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", "deck.sp"], cwd=folder, env=_environment(), text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except OSError as error:
            raise SimulationError(f"{label}: ngspice did not start ({error.strerror})") from None
        self.send(["set noaskquit"])

    def send(self, lines: list[str], allowed: tuple[re.Pattern, ...] = ()) -> str:
        """Output of these lines; an error line stops the session unless allowed matches it."""
        self.count += 1
        marker = f"@end {self.count}"
        self.sent += lines
        try:
            self.process.stdin.write("".join(line + "\n" for line in lines + [f"echo {marker}"]))
            self.process.stdin.flush()
        except OSError:
            self._stop("ngspice stopped taking input")
        received = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.output += received
                self._stop("ngspice ended before its step was done")
            if line.strip() == marker:
                break
            received.append(line)
        self.output += received
        text = "".join(received)
        for found in ERROR_LINE.finditer(text):
            if not any(pattern.search(found.group(0)) for pattern in allowed):
                self._stop(f"ngspice reported '{found.group(0).strip()}'")
        return text

    def close(self) -> str:
        """Quit ngspice; the whole output."""
        self.sent.append("quit")
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except OSError:
            pass
        self.output.append(self.process.stdout.read())
        status = self.process.wait()
        self._keep()
        if status != 0:
            raise SimulationError(f"{self.label}: ngspice exit status {status}")
        return "".join(self.output)

    def _keep(self) -> None:
        (self.folder / "commands.sp").write_text("".join(line + "\n" for line in self.sent))
        (self.folder / "run.log").write_text("".join(self.output))

    def _stop(self, reason: str):
        self.process.kill()
        self.process.wait()
        self._keep()
        raise SimulationError(f"{self.label}: {reason}")

    def __enter__(self):
        return self

    def __exit__(self, kind, value, trace):
        if self.process.poll() is None:
            if kind is None:
                self.close()
            else:
                self.process.kill()
                self.process.wait()
                self._keep()
        return False

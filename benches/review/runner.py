# -----------------------------------------------------------------------
# runner.py  ngspice calls, deck edits and wave files of the review benches
# -----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np


# -----------------------------------------------------------------------
# run failures
# -----------------------------------------------------------------------
class RunError(RuntimeError):
    pass


LOG_ERROR = re.compile(r"\berror\b|\baborted\b|\bfailed\b|interrupted|too small|"
                       r"no simulations run", re.I)


def spiceinit():
    root = os.environ.get("PDK_ROOT", "")
    path = Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not root or not path.is_file():
        raise RunError(f"PDK_ROOT gives no .spiceinit at {path}")
    return path


# -----------------------------------------------------------------------
# run folders and ngspice
# -----------------------------------------------------------------------
def fresh_folder(folder):
    """An empty run folder holding the kit's .spiceinit."""
    if os.path.lexists(folder):
        shutil.rmtree(folder)
    os.makedirs(folder)
    shutil.copy(spiceinit(), Path(folder) / ".spiceinit")


def edit(text, pattern, replacement, label, where):
    text, count = re.subn(pattern, replacement, text, flags=re.M)
    if count != 1:
        raise RunError(f"{where}: deck has {count} '{label}' lines, expected one")
    return text


def set_param(text, name, value, where):
    return edit(text, rf"^(\.param\s+{name}\s*=\s*)\S+", rf"\g<1>{value}",
                f".param {name}", where)


def ngspice(folder, deck, log_name, where):
    """Runs ngspice on one deck in its folder; returns the log's text."""
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log_path = Path(folder) / log_name
    try:
        with open(log_path, "w") as log:
            status = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=env,
                                    stdout=log, stderr=subprocess.STDOUT).returncode
    except OSError as error:
        raise RunError(f"{where}: ngspice did not start ({error})")
    if status != 0:
        raise RunError(f"{where}: ngspice exit status {status}")

    text = log_path.read_text(errors="replace")
    for line in text.splitlines():
        match = LOG_ERROR.search(line)
        if match:
            # Progress lines have no line ends and can run to megabytes, so
            # only the part around the error is quoted.
            quote = line[max(0, match.start() - 40):match.end() + 80].strip()
            raise RunError(f"{where}: ngspice log says '{quote}'")
    return text


# The first failure cancels the runs not yet started, so the error is
# not held back until the whole list has run.
def pool_map(function, items, jobs):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(function, item) for item in items]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


# -----------------------------------------------------------------------
# wave files
# -----------------------------------------------------------------------
def read_waves(path, nodes, tend, where):
    """Header and rows of a wrdata file holding v() of every node to tend."""
    path = Path(path)
    name = path.name
    if not path.is_file() or path.stat().st_size == 0:
        raise RunError(f"{where}: {name} missing or empty")
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
    missing = [n for n in nodes if f"v({n})" not in header]
    if header[:1] != ["time"] or missing:
        lacking = " ".join(missing) or "time"
        raise RunError(f"{where}: {name} header lacks {lacking}")

    try:
        waves = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        reason = " ".join(str(error).split())
        raise RunError(f"{where}: {name} unreadable ({reason})")
    if waves.shape[0] < 2 or waves.shape[1] != len(header):
        raise RunError(f"{where}: {name} has {waves.shape[0]} rows of "
                       f"{waves.shape[1]} columns, header has {len(header)}")
    if not np.all(np.isfinite(waves)):
        raise RunError(f"{where}: {name} holds NaN or infinite values")
    time = waves[:, 0]
    if time[0] != 0.0 or np.any(np.diff(time) < 0) or time[-1] < tend * (1 - 1e-6):
        raise RunError(f"{where}: {name} runs from {time[0] * 1e9:.4g} "
                       f"to {time[-1] * 1e9:.4g} ns, not 0 to {tend * 1e9:g} ns")
    return header, waves

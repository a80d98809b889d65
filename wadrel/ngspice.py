"""One ngspice run in batch mode, on one thread, in its own folder."""

import os
import subprocess
from pathlib import Path

# The compatibility mode that sign-off starts ngspice in; callers append their own lines
INIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(folder, deck, timeout, log, init=INIT):
    """Run ngspice -b on the deck file DECK in FOLDER; returns its output and exit code.

    FOLDER's .spiceinit is written from INIT and named as the init folder, so that no .spiceinit
    in HOME takes its place. The output is also written to the file LOG in FOLDER.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(init)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env=environment)
    output = result.stdout + result.stderr
    (folder / log).write_text(output)
    return output, result.returncode

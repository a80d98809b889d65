"""Studies of the regulator that run outside CI."""

import subprocess


class RevisionError(Exception):
    pass


def revision(root, own=()):
    """The short commit of ROOT, and whether tracked files other than OWN (the study's outputs) differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True, timeout=60).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True, timeout=60).stdout.splitlines()
    except (OSError, subprocess.SubprocessError) as error:
        raise RevisionError(f"git cannot name the commit: {error}") from None
    if [line for line in changed if line[3:].strip() not in own]:
        return f"{commit} with local changes"
    return commit

"""The project's own records that every layer reads: the pending list and the commit stamp.

It sits below both the device-table checks and the cell stages, so that neither reaches into
the other for them.
"""

import subprocess
from pathlib import Path

from . import limits

PENDING = limits.ROOT / "signoff" / "pending"


class ProjectError(RuntimeError):
    pass


def read_pending(path=None):
    """Rows of the pending list as (key, reason); a row without a reason is refused."""
    path = Path(path or PENDING)
    if not path.exists():
        raise ProjectError(f"pending list not found: {path}; it is kept at signoff/pending in the "
                           "project, one row a key and its reason")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise ProjectError(f"{path} line {number}: a row needs a key and a reason: {text}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def _git(arguments, where):
    return subprocess.run(["git", *arguments], capture_output=True, text=True, check=True,
                          cwd=where).stdout.strip()


def commit(build="build"):
    """The short commit of the project in the working folder, with '+changes' when it is dirty.

    Every tracked change counts. Untracked files count too, except those under build/ and
    under the run's own build folder, because a run inside the clone writes its results there.
    """
    where = Path.cwd()
    try:
        head = _git(["rev-parse", "--short", "HEAD"], where)
        top = Path(_git(["rev-parse", "--show-toplevel"], where)).resolve()
        excluded = [":(top,exclude)build"]
        folder = (where / build).resolve()
        if folder.is_relative_to(top) and folder != top:
            excluded.append(f":(top,exclude){folder.relative_to(top).as_posix()}")
        tracked = _git(["status", "--porcelain", "--untracked-files=no"], where)
        untracked = _git(["ls-files", "--others", "--exclude-standard", "--", ":(top)"] + excluded,
                         where)
    except (OSError, subprocess.CalledProcessError) as error:
        raise ProjectError(f"cannot read the git commit for the report: {error}") from None
    return head + ("+changes" if tracked or untracked else "")

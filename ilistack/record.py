# Run records and report tables of the studies

import re
import subprocess
from pathlib import Path

from ilistack.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]


def commit(*generated):
    """Return the short hash of HEAD, marked when the work tree differs from it.

    The files that the study itself writes are left out of the comparison,
    so that a rerun at a clean commit names that commit alone.
    """
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        raise SimulationError("git gives no commit for the report")
    excluded = [f":(exclude){Path(path).resolve().relative_to(ROOT)}" for path in generated]
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", ".", *excluded).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if dirty else "")


def table(header, rows):
    """A Markdown table of the header and rows, each cell as str() gives it."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def tool_version(command, pattern, error=SimulationError):
    """Return the first group of pattern in a tool's output, such as its version."""
    try:
        output = subprocess.run(command, capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        raise error(f"{command[0]} did not answer") from None
    match = re.search(pattern, output, re.MULTILINE)
    if match is None:
        raise error(f"no version in the output of {' '.join(command)}")
    return match.group(1)

# PDK location

import os
from pathlib import Path

KIT = "sky130A"


def kit_file(*parts, error=RuntimeError, folder=False):
    """Return a path under the kit in PDK_ROOT, raising error when it is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = Path(root) / KIT / Path(*parts)
    if not (path.is_dir() if folder else path.is_file()):
        raise error(f"{'folder' if folder else 'file'} {path} does not exist")
    return path

"""Files of the sky130A kit under $PDK_ROOT."""

import os
from pathlib import Path


class KitError(RuntimeError):
    pass


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, "sky130A", *parts)
    if not path.exists():
        raise KitError(f"{path}: missing")
    return path

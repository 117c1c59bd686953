"""The one way a test finds an outside tool: on PATH, or the test fails (never skips)."""
import shutil

import pytest


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path

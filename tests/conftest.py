import os
import shutil

import pytest


@pytest.fixture
def ngspice():
    """Fail, never skip, a test that needs ngspice and the kit where they are missing."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")

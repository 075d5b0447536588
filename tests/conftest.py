"""Shared fixtures of the tests."""
import os
import shutil

import pytest


@pytest.fixture(scope="session")
def kit():
    """The sky130A kit's combined model library under PDK_ROOT, with ngspice on PATH; either
    missing is a failure, not a skip."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined",
                       "sky130.lib.spice")
    assert os.path.isfile(lib), f"the sky130A kit is not under PDK_ROOT ({lib})"
    return lib

import os

import pytest

from opaldrift import kit

SHIPPED_CELLS = ("sg13g2_inv_1", "sg13g2_buf_8")


# the shipped typ Liberty takes about 2 s to parse, so it is read once per session
@pytest.fixture(scope="session")
def typ_header():
    corner = kit.get_corner("tt_1p20V_25C")
    return kit.read_header(kit.shipped_liberty(corner), SHIPPED_CELLS)


@pytest.fixture(scope="session")
def kit_environment():
    with pytest.MonkeyPatch.context() as patch:
        if "PDK_ROOT" not in os.environ:
            patch.setenv("PDK_ROOT", "/opt/pdk")
        yield

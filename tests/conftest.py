import pytest

from embra import build, params
from support import PARAMETER_SETS


@pytest.fixture(scope="session", params=sorted(PARAMETER_SETS))
def views(request, tmp_path_factory):
    """Tcl, SPICE and symbols of each parameter set, written without Magic."""
    out = tmp_path_factory.mktemp(f"views-{request.param}")
    build.write(params.load(str(PARAMETER_SETS[request.param])), str(out), run_magic=False)
    return out


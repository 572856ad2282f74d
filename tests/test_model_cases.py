import pytest

from embra import model
from support import CASES, load_script

FOLDER = CASES / "model"
generate = load_script(FOLDER / "generate.py", "model_cases")


@pytest.mark.parametrize("name", sorted(generate.files()))
def test_committed_currents_file_is_what_its_generator_writes(name):
    assert (FOLDER / name).read_bytes() == generate.files()[name].encode()


@pytest.mark.parametrize("side", model.SIDES)
def test_generator_sums_the_currents_that_the_model_gives(side):
    expected = model.currents(generate.KNOWN, generate.OFFSETS[side], side)
    assert [generate.current(code, side) for code in range(model.CODES)] == pytest.approx(expected, abs=1e-12)


def test_generator_writes_the_short_form_of_the_model():
    assert generate.WEIGHT_CODES == model.WEIGHT_CODES

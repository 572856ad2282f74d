from embra import tech
from support import CASES, load_script

ring_sweep = load_script(CASES / "ring_sweep.py", "ring_sweep")


def test_committed_sweep_is_what_its_generator_writes():
    for set_name, width in ring_sweep.WIDTHS.items():
        assert (CASES / "params" / f"{set_name}.toml").read_text() == ring_sweep.parameter_set(width)
    assert (CASES / "signoff" / "ring_sweep.toml").read_text() == ring_sweep.configuration()
    assert (CASES / "benches" / "ring_sweep.sp").read_text() == ring_sweep.bench()


def test_sides_step_through_a_whole_cut_pitch():
    # 72 steps of 5 nm cover 0.36 um, the pitch of 0.17 um mcon cuts at 0.19 um.
    assert ring_sweep.STEPS * ring_sweep.STEP >= 0.17 + 0.19 - 1e-9
    assert len(set(ring_sweep.names())) == ring_sweep.STEPS


def test_sweep_takes_the_least_ring_and_the_least_clearance():
    # The least values that a parameter set accepts.
    assert round(min(ring_sweep.WIDTHS.values()) * 1000) == tech.LICON + 2 * tech.DIFF_OVER_LICON_END
    assert round(ring_sweep.CLEARANCE * 1000) == tech.DIFF_SPACE + 30

import os

import pytest

from kite_shift import samples
from kite_shift.samples import Sample, SampleError

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
STEPS = 4


def device_deck(seed_line=f".option seed={samples.SEED}", body=()):
    # one sg13_hv_nmos at fight_cold, and a search variable that drives a second device only
    lines = ["one sg13_hv_nmos with mismatch", *samples.mismatch_libraries("sf", PDK_ROOT), ".temp -40",
             seed_line, ".param vtest = 1.2",
             "vdrain drain 0 1.0", "vgate gate 0 0.9", "xdevice drain gate 0 0 sg13_hv_nmos w=1u l=0.45u",
             "vsearch search 0 {vtest}", "xother search search 0 0 sg13_hv_nmos w=1u l=0.45u",
             *body, ".control", "op", "let current = -i(vdrain)", "echo \"current_0 = $&current\""]
    for step in range(1, STEPS):
        lines += [f"alterparam vtest = {1.2 - 0.1 * step:.2f}", "reset", "op", "let current = -i(vdrain)",
                  f"echo \"current_{step} = $&current\""]
    return "\n".join(lines + [".endc", ".end", ""])


CURRENTS = [f"current_{step}" for step in range(STEPS)]


def one(template, tmp_path, index=0, base=samples.BASE_SEED):
    sample = samples.run_sample(template, CURRENTS, index, tmp_path, base)
    assert not sample.failed, sample.failure
    return sample.figures


# seeds

def test_one_seed_twice_gives_equal_currents(tmp_path):
    first = one(device_deck(), tmp_path / "first")
    second = one(device_deck(), tmp_path / "second")
    assert first["current_0"] == second["current_0"]


def test_another_seed_draws_another_current(tmp_path):
    first = one(device_deck(), tmp_path / "first", index=0)
    second = one(device_deck(), tmp_path / "second", index=1)
    assert abs(first["current_0"] / second["current_0"] - 1) > 1e-4


def test_current_is_equal_at_every_step_of_one_sample(tmp_path):
    figures = one(device_deck(), tmp_path)
    assert len({figures[name] for name in CURRENTS}) == 1


def test_deck_without_seed_option_redraws_after_reset(tmp_path):
    figures, _ = samples.run_deck(device_deck(seed_line="* no seed option"), CURRENTS, tmp_path)
    assert len({figures[name] for name in CURRENTS}) == STEPS


def test_seed_of_sample_is_base_plus_index():
    assert [samples.seed_of(index, 500) for index in (0, 1, 29)] == [500, 501, 529]


def test_sample_index_below_zero_fails():
    with pytest.raises(SampleError, match="not a whole number from 0"):
        samples.seed_of(-1)


# failed samples

def test_deck_without_seed_option_is_a_failed_sample(tmp_path):
    found = samples.run_samples(device_deck(seed_line="* no seed option"), CURRENTS, 2, tmp_path, jobs=1)
    assert [sample.failed for sample in found] == [True, True]
    assert "seed option" in found[0].failure


def test_deck_with_two_seed_options_fails():
    with pytest.raises(SampleError, match="not one"):
        samples.deck_for(device_deck() + ".option seed=7\n", 3)


def test_step_that_fails_to_converge_is_a_failed_sample(tmp_path):
    # sample 1 tightens the tolerances and allows one iteration a time point, so its transient stalls
    stalled = [".option itl4=1 reltol=1e-12 vntol=1e-15 abstol=1e-20 chgtol=1e-25",
               "vpulse pulsed 0 pulse(0 1.2 1n 1p 1p 5n 10n)", "xpulsed drain pulsed 0 0 sg13_hv_nmos w=1u l=0.45u"]

    def template(seed):
        if seed == samples.BASE_SEED + 1:
            return device_deck(body=stalled).replace(samples.SEED, str(seed)).replace(
                ".control\nop", ".control\ntran 1p 20n\nop")
        return device_deck().replace(samples.SEED, str(seed))

    found = samples.run_samples(template, CURRENTS, 3, tmp_path, jobs=2)
    assert [sample.index for sample in found] == [0, 1, 2]
    assert [sample.failed for sample in found] == [False, True, False]
    assert found[1].seed == samples.BASE_SEED + 1
    assert "too small" in found[1].failure


def test_ngspice_error_is_a_failed_sample(tmp_path):
    broken = device_deck().replace("sg13_hv_nmos w=1u", "nokit_nmos w=1u", 1)
    found = samples.run_samples(broken, CURRENTS, 1, tmp_path)
    assert len(found) == 1 and found[0].failed


def test_missing_figure_is_a_failed_sample(tmp_path):
    found = samples.run_samples(device_deck(), CURRENTS + ["current_9"], 1, tmp_path)
    assert found[0].failed and "current_9" in found[0].failure


# reading

def test_garbled_figure_fails():
    with pytest.raises(SampleError, match="not a number"):
        samples.parse("current_0 = 1.5e-5x\n", ("current_0",), "probe")


def test_operating_point_found_by_a_later_method_is_no_failure():
    log = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Warning: source stepping failed\nNote: Transient op finished successfully\ncurrent_0 = 1.5e-05\n")
    assert samples.parse(log, ("current_0",), "probe") == {"current_0": 1.5e-05}


def test_aborted_analysis_fails():
    with pytest.raises(SampleError, match="aborted"):
        samples.parse("tran simulation(s) aborted\ncurrent_0 = 1.5e-05\n", ("current_0",), "probe")


def test_figure_printed_twice_fails():
    with pytest.raises(SampleError, match="twice"):
        samples.parse("current_0 = 1\ncurrent_0 = 2\n", ("current_0",), "probe")


def test_mismatch_section_of_unknown_process_fails():
    with pytest.raises(SampleError, match="not one of"):
        samples.mismatch_libraries("nokit", PDK_ROOT)


def test_kit_without_mismatch_section_fails(tmp_path):
    models = tmp_path / samples.KIT / samples.MODELS
    models.mkdir(parents=True)
    for name in samples.LIBRARIES:
        (models / name).write_text(".LIB mos_sf\n.ENDL mos_sf\n")
    with pytest.raises(SampleError, match="no section mos_sf_mismatch"):
        samples.mismatch_libraries("sf", tmp_path)


# spread

def test_spread_of_known_values():
    found = [Sample(index, index, {"vmin_v": value}) for index, value in enumerate((0.66, 0.67, 0.68))]
    result = samples.spread(found, "vmin_v")
    assert result.mean == pytest.approx(0.67)
    assert result.sigma == pytest.approx(0.01)
    assert result.bound(3.72) == pytest.approx(0.7072)
    assert result.worst == 0.68


def test_spread_takes_the_worst_in_either_order():
    values = (0.70, 0.66)
    for order in (values, values[::-1]):
        found = [Sample(index, index, {"vmin_v": value}) for index, value in enumerate(order)]
        assert samples.spread(found, "vmin_v").worst == 0.70


def test_spread_with_a_failed_sample_fails():
    found = [Sample(0, 0, {"vmin_v": 0.66}), Sample(1, 1, failure="stalled"), Sample(2, 2, {"vmin_v": 0.67})]
    with pytest.raises(SampleError, match="1 of 3 samples failed"):
        samples.spread(found, "vmin_v")

import pytest

from adc import measure, spice, trim


def test_mismatch_sample_reads_the_kit_switch():
    assert trim.mismatch_sample("* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not trim.mismatch_sample("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=1\n")
    assert trim.mismatch_sample(".param mc_mm_switch = 1\n")


@pytest.mark.parametrize("header", ["* tt\n.param MC_PR_SWITCH=0\n", ".param MC_MM_SWITCH=on\n",
                                    "* .param MC_MM_SWITCH=1\n", ""])
def test_mismatch_sample_refuses_a_header_without_a_readable_switch(header):
    with pytest.raises(spice.SimulationError):
        trim.mismatch_sample(header)


def test_designed_step_brings_a_low_gain_up():
    # set a 0.2 % low at the middle code needs about ten codes more, not fewer
    low = 2.0 * (1 - 0.002)
    code = measure.code_from_one_gain(low, trim.MIDDLE, trim.DESIGN_STEP)
    assert code == trim.MIDDLE + 10

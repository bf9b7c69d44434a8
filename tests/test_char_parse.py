import pytest

from ogee.char.spice import SpiceError, parse

GOOD = """Circuit: ogee characterisation testbench
No. of Data Rows : 483
m1                  =  1.339464e-10 targ=  5.158946e-09 trig=  5.025000e-09
r0 = 1.339464e-01
r1 = -2.5e-03
"""


def test_reads_the_expected_results_and_ignores_the_rest():
    assert parse(GOOD, ["r0", "r1"]) == {"r0": pytest.approx(0.1339464), "r1": -0.0025}


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("r1 = -2.5e-03\n", ""), "1 results missing (r1)"),
    (GOOD + "r1 = -2.5e-03\n", "result r1 printed twice"),
    (GOOD.replace("r1 = -2.5e-03", "r1 = banana"), "r1 is not a number"),
    (GOOD.replace("r1 = -2.5e-03", "r1 = nan"), "r1 is not finite"),
    (GOOD.replace("r1 = -2.5e-03", "r1 = inf"), "r1 is not finite"),
    (GOOD + " meas tran m7 trig v(clk) val=0.6 rise=2 targ v(q) val=0.6 rise=5 failed!\n", "measurement m7 failed"),
    (GOOD + "Error: measure  m7  trig(TARG) : out of interval\n", "Error: measure  m7"),
    (GOOD + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "Timestep too small"),
    (GOOD + "Error: no such vector undefined_vector\n", "no such vector"),
    (GOOD + "tran simulation(s) aborted\n", "aborted"),
])
def test_each_kind_of_bad_log_fails_and_names_the_deck(text, message):
    with pytest.raises(SpiceError, match="deck d.sp, log d.log") as error:
        parse(text, ["r0", "r1"], "d.sp", "d.log")
    assert message in str(error.value)


def test_a_search_trial_may_fail():
    text = GOOD + ("Error: measure  try_s4  trig(TARG) : out of interval\n"
                   " meas tran try_s4 trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 fall=1 failed!\n")
    assert set(parse(text, ["r0", "r1"])) == {"r0", "r1"}


def test_an_empty_log_fails():
    with pytest.raises(SpiceError, match="2 results missing"):
        parse("", ["r0", "r1"])

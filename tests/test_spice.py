import os

import pytest

from apcorner import kit, spice
from apcorner.errors import ApcornerError

GOOD_RUN = """
Circuit: * rc test
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using KLU as Direct Linear Solver

No. of Data Rows : 414

  Measurements for Transient Analysis

delay               =  8.414222e-12 targ=  2.841422e-11 trig=  2.000000e-11
charge              =  -3.59912e-16 from=  4.80000e-10 to=  5.05000e-10

Total analysis time (seconds) = 0.00149252
"""
FAILED_MEASURE = """Error: measure  bad  trig(TRIG) : out of interval
 .measure tran bad trig v(in) val=2 rise=1 targ v(out) val=0.5 rise=1 failed!
"""
RC_DECK = """* apcorner cache check: an RC behind a ramp
.option klu rshunt=1e12
.include rc.inc
vin in 0 PWL({pwl})
x1 in out rc
.tran 0.5p 200p
.measure tran delay TRIG v(in) VAL=0.5 RISE=1 TARG v(out) VAL=0.5 RISE=1
{extra}.end
"""
GOOD_PWL = "0 0 10p 0 30p 1 200p 1"


def parse_deck(may_fail=()):
    measures = ["delay", "charge"] + list(may_fail)
    return spice.Deck("parse", "", [], measures, list(may_fail))


# output rules
def test_good_run():
    values, failed = spice.parse_output(GOOD_RUN, parse_deck())
    assert values == {"delay": 8.414222e-12, "charge": -3.59912e-16}
    assert failed == []


def test_unlisted_failed_measure_raises():
    with pytest.raises(ApcornerError, match="measures failed: bad"):
        spice.parse_output(GOOD_RUN + FAILED_MEASURE, parse_deck())


def test_listed_failed_measure_is_reported():
    values, failed = spice.parse_output(GOOD_RUN + FAILED_MEASURE, parse_deck(may_fail=["bad"]))
    assert values == {"delay": 8.414222e-12, "charge": -3.59912e-16}
    assert failed == ["bad"]


@pytest.mark.parametrize("line", [
    "Warning : voltage source vclk has non-increasing PWL time points.",
    "doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"x1.n_m0_g\"",
])
def test_run_warning_or_error_raises(line):
    with pytest.raises(ApcornerError):
        spice.parse_output(GOOD_RUN + line + "\n", parse_deck())


def test_missing_measure_raises():
    deck = spice.Deck("parse", "", [], ["delay", "charge", "slew"])
    with pytest.raises(ApcornerError, match="missing from the output: slew"):
        spice.parse_output(GOOD_RUN, deck)


# cache
def rc_deck(include, pwl=GOOD_PWL, extra=""):
    return spice.Deck("rc", RC_DECK.format(pwl=pwl, extra=extra), [include], ["delay"])


def write_include(tmp_path, resistance):
    path = tmp_path / "rc.inc"
    path.write_text(f".subckt rc in out\nr1 in out {resistance}\nc1 out 0 10f\n.ends\n")
    return path


def cache_entries(tmp_path):
    return sorted((tmp_path / "cache").rglob("*.json"))


@pytest.mark.ngspice
def test_cache_hit_and_miss(tmp_path):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 1)
    include = write_include(tmp_path, "1k")
    first = runner.run(rc_deck(include))
    second = runner.run(rc_deck(include))
    assert not first.cached
    assert second.cached
    assert second.values == first.values
    assert first.values["delay"] > 0
    assert len(cache_entries(tmp_path)) == 1

    # same size, new content
    write_include(tmp_path, "3k")
    third = runner.run(rc_deck(include))
    assert not third.cached
    assert third.values["delay"] > 2 * first.values["delay"]
    assert len(cache_entries(tmp_path)) == 2
    assert (runner.runs, runner.hits) == (2, 1)


@pytest.mark.ngspice
@pytest.mark.parametrize("pwl, extra, error", [
    (GOOD_PWL, ".measure tran bad TRIG v(in) VAL=2 RISE=1 TARG v(out) VAL=0.5 RISE=1\n", "measures failed: bad"),
    ("0 0 30p 0 20p 1 200p 1", "", "stimulus warning"),
])
def test_failed_run_leaves_no_cache_entry(tmp_path, pwl, extra, error):
    runner = spice.Runner(tmp_path, kit.osdi_path(), 1)
    include = write_include(tmp_path, "1k")
    with pytest.raises(ApcornerError, match=error):
        runner.run(rc_deck(include, pwl, extra))
    assert cache_entries(tmp_path) == []


def test_cache_key_follows_content_not_file_times(tmp_path):
    include = write_include(tmp_path, "1k")
    stat = include.stat()
    before = spice.cache_key(rc_deck(include), kit.osdi_path())
    write_include(tmp_path, "3k")
    os.utime(include, ns=(stat.st_atime_ns, stat.st_mtime_ns))
    assert spice.cache_key(rc_deck(include), kit.osdi_path()) != before

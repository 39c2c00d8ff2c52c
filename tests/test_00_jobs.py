"""jobs(): the CPUs this process may use by default, DRIVEROWS_JOBS overrides, a bad value is
one clear error."""
import os

import pytest

from driverows import DriverowsError, jobs


def test_default_is_the_cpus_this_process_may_use(monkeypatch):
    monkeypatch.delenv("DRIVEROWS_JOBS", raising=False)
    assert jobs() == len(os.sched_getaffinity(0))


def test_default_follows_the_affinity_mask(monkeypatch):
    """Under `taskset -c 0,1` (two CPUs allowed) the default is 2, whatever the machine holds."""
    monkeypatch.delenv("DRIVEROWS_JOBS", raising=False)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 1})
    assert jobs() == 2


def test_environment_overrides(monkeypatch):
    monkeypatch.setenv("DRIVEROWS_JOBS", "3")
    assert jobs() == 3


@pytest.mark.parametrize("value, words", [("two", "is not an integer"), ("0", "is below 1"),
                                          ("-4", "is below 1"), ("1.5", "is not an integer")])
def test_bad_value_is_one_error_naming_it(monkeypatch, value, words):
    monkeypatch.setenv("DRIVEROWS_JOBS", value)
    with pytest.raises(DriverowsError) as exc:
        jobs()
    assert words in str(exc.value) and repr(value) in str(exc.value) and "\n" not in str(exc.value)

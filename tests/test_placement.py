# Tests of the placement bench's own settings
import pytest

from model import placement


def test_parallel_runs_default_and_set(monkeypatch):
    monkeypatch.delenv(placement.PARALLEL_VARIABLE, raising=False)
    assert placement.parallel() == placement.PARALLEL
    monkeypatch.setenv(placement.PARALLEL_VARIABLE, "3")
    assert placement.parallel() == 3


@pytest.mark.parametrize("text", ["0", "two", "-1", "1.5"])
def test_parallel_runs_garbled_fail(monkeypatch, text):
    monkeypatch.setenv(placement.PARALLEL_VARIABLE, text)
    with pytest.raises(ValueError):
        placement.parallel()

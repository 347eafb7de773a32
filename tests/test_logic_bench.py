# Logic bench measurement tests

import json

import pytest

from model import logic_bench

PASSED_LOG = """reset test: asserting rst_n with the clocks stopped
reset test: 3222 checks of 20 output bits
unknown_outputs = 0
reset test: PASS
"""

FAILED_LOG = """reset test: output bit 3 is x in reset before any clock edge
reset test: output bit 17 is z after the release of rst_n
unknown_outputs = 2
reset test: FAIL
"""


def write_records(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def record(case, check, passed):
    return {"case": case, "check": check, "passed": passed, "detail": ""}


def test_unknown_outputs_read_from_log():
    assert logic_bench.unknown_outputs(PASSED_LOG) == 0
    assert logic_bench.unknown_outputs(FAILED_LOG) == 2


@pytest.mark.parametrize("text", [
    "",
    "reset test: PASS\n",
    "unknown_outputs = 0\n",
    "unknown_outputs = zero\nreset test: PASS\n",
    PASSED_LOG + "unknown_outputs = 1\n",
    PASSED_LOG.replace("PASS", "FAIL"),
    FAILED_LOG.replace("FAIL", "PASS"),
])
def test_unknown_outputs_garbled_log_fails(text):
    with pytest.raises(ValueError):
        logic_bench.unknown_outputs(text)


def test_checks_read_in_file_order(tmp_path):
    records = [record("a", "one", True), record("b", "two", False)]
    path = write_records(tmp_path / "checks.jsonl", records)
    assert logic_bench.read_checks(path) == records


def test_checks_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        logic_bench.read_checks(tmp_path / "none.jsonl")


@pytest.mark.parametrize("text", [
    "",
    "\n\n",
    '{"case": "a", "check": "one", "passed": true}\n{"case": "a", "check"\n',
    '{"case": "a", "check": "one", "passed": "yes"}\n',
    '{"case": "a", "passed": true}\n',
    '["a", "one", true]\n',
])
def test_checks_garbled_file_fails(tmp_path, text):
    path = tmp_path / "checks.jsonl"
    path.write_text(text)
    with pytest.raises(ValueError):
        logic_bench.read_checks(path)


def test_misses_count_failed_checks():
    records = [record("a", "one", True), record("a", "two", False), record("b", "three", False),
               record("b", "four", False), record("c", "five", True)]
    cases = [("a", False), ("b", False), ("c", True)]
    failed = logic_bench.misses(records, cases)
    assert len(failed) == 3
    assert failed[0].startswith("a: two")


def test_misses_in_either_order():
    records = [record("a", "one", False), record("b", "two", True)]
    cases = [("a", False), ("b", True)]
    assert len(logic_bench.misses(records, cases)) == 1
    assert len(logic_bench.misses(records[::-1], cases[::-1])) == 1


def test_misses_count_a_case_that_failed_outside_its_checks():
    records = [record("a", "one", True), record("b", "two", True)]
    assert len(logic_bench.misses(records, [("a", True), ("b", False)])) == 1
    assert len(logic_bench.misses(records, [("a", False), ("b", False)])) == 2


def test_misses_count_a_case_without_checks():
    records = [record("a", "one", True)]
    assert len(logic_bench.misses(records, [("a", True), ("b", True)])) == 1
    assert logic_bench.misses(records, [("a", True)]) == []

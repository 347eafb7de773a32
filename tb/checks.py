"""Check records of the cocotb bench"""

import json
import os


class Checks:
    """Named pass or fail results of one case, appended to the file in YC_CHECKS."""

    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.failed = []
        self.path = os.environ.get("YC_CHECKS")

    def expect(self, passed, name, detail=""):
        passed = bool(passed)
        self.dut._log.info("%s: %s %s %s", self.case, "pass" if passed else "FAIL", name, detail)
        if self.path:
            with open(self.path, "a") as stream:
                stream.write(json.dumps({"case": self.case, "check": name, "passed": passed,
                                         "detail": detail}) + "\n")
        if not passed:
            self.failed.append(name)
        return passed

    def finish(self):
        assert not self.failed, f"{self.case}: failed {', '.join(self.failed)}"

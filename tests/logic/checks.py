import json
import os


class Checks:
    """Soft checks of one case: every result is recorded, and the case fails at the end."""

    def __init__(self, case):
        self.case = case
        self.failed = []
        self.path = os.environ.get("LOGIC_RECORD")

    def _record(self, entry):
        if self.path:
            with open(self.path, "a") as stream:
                stream.write(json.dumps(entry) + "\n")

    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self._record({"case": self.case, "check": name, "passed": passed, "detail": str(detail)})
        if not passed:
            self.failed.append(f"{name} ({detail})" if detail else name)
        return passed

    def note(self, text):
        self._record({"case": self.case, "note": text})

    def figure(self, name, value):
        self._record({"case": self.case, "figure": name, "value": value})

    def finish(self):
        if self.failed:
            raise AssertionError(f"{self.case}: " + "; ".join(self.failed))

"""The verdict of one of Embra's own checks."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Verdict:
    passed: bool
    reason: str

    def line(self, subject):
        return f"{'PASS' if self.passed else 'FAIL'} {subject}: {self.reason}"


class CheckFailed(Exception):
    pass

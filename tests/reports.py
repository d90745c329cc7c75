# ----------------------------------------------------------------------------
# reports.py : assertions on own check reports
# ----------------------------------------------------------------------------
def failed(report, reason):
    assert not report.passed, report.failures
    assert any(reason in f.reason for f in report.failures), report.failures


def only(report, reason):
    assert not report.passed
    assert {f.reason for f in report.failures} == {reason}, report.failures

"""Known misses: a failing case stays in and passes only while signoff/pending lists it with its figure."""

from opxtalk import kit



def row(key):
    """The reason of the pending row under key, or None."""
    return kit.pending_row(key)


def judge(key, ok, text):
    """Passes a met case with no row, or a missed case that stands in signoff/pending."""
    reason = row(key)
    if ok:
        assert reason is None, f"{text}; the case is met, so its row {key} must leave signoff/pending"
    else:
        assert reason, f"{text}; a miss must stand in signoff/pending as {key} with its figure"

# ----------------------------------------------------------------------------
# sizing_report.py : sizing study datasheet and plot
# ----------------------------------------------------------------------------
DOC = None


def write(points, verdicts, best, least_area, lib, drawn, run):
    raise NotImplementedError("report writer not built yet")

# ----------------------------------------------------------------------------
# layout.py   mab_fill_1, filler of 1 site
# ----------------------------------------------------------------------------

from mabrik.layout.devices import body_labels, frame


def build(t):
    cell = frame(t, "mab_fill_1", 1)
    body_labels(t, cell)
    return cell

# ----------------------------------------------------------------------------
# layout.py   mab_fill_4, filler of 4 sites
# ----------------------------------------------------------------------------

from mabrik.layout.devices import body_labels, frame


def build(t):
    cell = frame(t, "mab_fill_4", 4)
    body_labels(t, cell)
    return cell

# ----------------------------------------------------------------------------
# layout.py   mab_fill_2, filler of 2 sites
# ----------------------------------------------------------------------------

from mabrik.layout.devices import body_labels, frame


def build(t):
    cell = frame(t, "mab_fill_2", 2)
    body_labels(t, cell)
    return cell

# ----------------------------------------------------------------------------
# layout.py   mab_fill_8, filler of 8 sites
# ----------------------------------------------------------------------------

from mabrik.layout.devices import body_labels, frame


def build(t):
    cell = frame(t, "mab_fill_8", 8)
    body_labels(t, cell)
    return cell

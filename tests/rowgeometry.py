"""Gate positions along a primitive row"""


def gate_centres(nodes, length, start=0.0):
    """Gate centres along a row from the contact columns of each node, left to right.

    A node of one column is 0.17 um wide and one of two columns 0.51 um, and
    every gate keeps licon.11 (0.055 um) from the contacts on both sides.
    """
    x = start + 0.04
    centres = []
    for columns in nodes[:-1]:
        x += 0.17 * columns + 0.17 * (columns - 1) + 0.055
        centres.append(x + length / 2)
        x += length + 0.055
    return centres

"""Shared checks of the periphery cells"""

from vestile.cells.bitcell8t import bitcell8t


def assert_box_is_one_column(built):
    """The drawn box and the boundary shape both equal the pitch, one bitcell column wide."""
    width, height = built.manifest["pitch_um"]
    (x0, y0), (x1, y1) = built.cell.bounding_box()
    print(f"box ({x0}, {y0}) ({x1}, {y1}), pitch {width} x {height}")
    assert width == bitcell8t().manifest["pitch_um"][0] == 2.375
    assert (round(x0, 4), round(y0, 4), round(x1, 4), round(y1, 4)) == (0, 0, width, height)
    boundary = [shape for shape in built.canvas.rects if shape.layer == "boundary"]
    assert [(shape.x0, shape.y0, shape.x1, shape.y1) for shape in boundary] == [(0, 0, width, height)]

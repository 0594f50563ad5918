import gdstk


def _polygons(rects):
    return [gdstk.rectangle((r.x0 / 1000, r.y0 / 1000), (r.x1 / 1000, r.y1 / 1000)) for r in rects]


def _boxes(polygons):
    """Cut rectilinear polygons into rectangles along every vertex x, then join equal neighbours."""
    if not polygons:
        return []
    xs = sorted({round(x * 1000) for p in polygons for x, _ in p.points})
    low = min(round(y * 1000) for p in polygons for _, y in p.points) - 1
    high = max(round(y * 1000) for p in polygons for _, y in p.points) + 1
    slabs = []
    for xa, xb in zip(xs, xs[1:]):
        slab = gdstk.rectangle((xa / 1000, low / 1000), (xb / 1000, high / 1000))
        for piece in gdstk.boolean(polygons, slab, "and", precision=1e-4):
            (x0, y0), (x1, y1) = piece.bounding_box()
            slabs.append([round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)])
    slabs.sort(key=lambda b: (b[1], b[3], b[0]))
    boxes = []
    for box in slabs:
        last = boxes[-1] if boxes else None
        if last and last[1] == box[1] and last[3] == box[3] and last[2] == box[0]:
            last[2] = box[2]
        else:
            boxes.append(box)
    return [tuple(b) for b in boxes if b[2] > b[0] and b[3] > b[1]]


def merge(rects):
    """Non-overlapping rectangles covering the union of rects."""
    union = gdstk.boolean(_polygons(rects), [], "or", precision=1e-4)
    return _boxes(union)


def gap_fill(rects, space):
    """Rectangles that close every notch and gap narrower than space within rects."""
    if not rects:
        return []
    original = gdstk.boolean(_polygons(rects), [], "or", precision=1e-4)
    half = space / 2000
    grown = gdstk.offset(original, half, join="miter", precision=1e-4)
    closed = gdstk.offset(grown, -half, join="miter", precision=1e-4)
    fill = gdstk.boolean(closed, original, "not", precision=1e-4)
    return _boxes(fill)

# ==============================================================================
# xor.py  Geometric comparison of two GDS files in KLayout
# ==============================================================================

import sys

import klayout.db as db


def shapes_differing(first_path, second_path):
    first = db.Layout()
    first.read(first_path)
    second = db.Layout()
    second.read(second_path)
    if first.dbu != second.dbu:
        raise ValueError(f"database units differ: {first.dbu} and {second.dbu}")

    # top cells, flattened, layer by layer
    tops = [layout.top_cell() for layout in (first, second)]
    if any(top is None for top in tops) or tops[0].name != tops[1].name:
        raise ValueError("the two files have different top cells")
    layers = {(info.layer, info.datatype) for layout in (first, second)
              for info in (layout.get_info(index) for index in layout.layer_indexes())}

    count = 0
    for layer, datatype in sorted(layers):
        regions = []
        for layout, top in zip((first, second), tops):
            index = layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
            regions.append(region)
        difference = regions[0] ^ regions[1]
        if not difference.is_empty():
            print(f"layer {layer}/{datatype}: {difference.count()} shapes differ")
            count += difference.count()
    return count


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: xor.py FIRST.gds SECOND.gds")
    try:
        differing = shapes_differing(sys.argv[1], sys.argv[2])
    except Exception as error:
        sys.exit(f"xor: {error}")
    print(f"xor: {differing} shapes differ")
    sys.exit(1 if differing else 0)

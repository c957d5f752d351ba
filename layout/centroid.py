import argparse
import sys
from pathlib import Path

import klayout.db as db

EMITTER = (33, 0)  # EmWind


def fail(message):
    print(f"centroid: {message}", flush=True)
    sys.exit(1)


def emitter_centroid(layout, top, cell_name):
    cell = layout.cell(cell_name)
    if cell is None:
        return None
    layer = layout.find_layer(*EMITTER)
    if layer is None:
        return None
    area = 0.0
    moment_x = moment_y = 0.0
    halves = 0
    for instance in top.begin_instances_rec():
        if instance.inst_cell().cell_index() != cell.cell_index():
            continue
        halves += 1
        transform = instance.trans() * instance.inst_trans()
        for shape in cell.begin_shapes_rec(layer).each():
            polygon = shape.shape().polygon.transformed(transform * shape.trans())
            polygon_area = polygon.area() * layout.dbu**2
            center = polygon.bbox().center()
            area += polygon_area
            moment_x += polygon_area * center.x * layout.dbu
            moment_y += polygon_area * center.y * layout.dbu
    if not halves or area == 0:
        return None
    return moment_x / area, moment_y / area, halves


def main():
    parser = argparse.ArgumentParser(description="Fail unless both input devices share one emitter centroid.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="output_core")
    parser.add_argument("--devices", nargs=2, default=["q1_half", "q2_half"])
    parser.add_argument("--tolerance", type=float, default=0.1, help="um")
    arguments = parser.parse_args()

    if not arguments.gds.is_file():
        fail(f"no layout {arguments.gds}")
    layout = db.Layout()
    layout.read(str(arguments.gds))
    top = layout.cell(arguments.cell)
    if top is None:
        fail(f"{arguments.gds} has no cell {arguments.cell}")

    centroids = {}
    for name in arguments.devices:
        found = emitter_centroid(layout, top, name)
        if found is None:
            fail(f"{arguments.cell} places no {name} with emitters")
        centroids[name] = found
    (first_x, first_y, first_halves), (second_x, second_y, second_halves) = centroids.values()
    distance = ((first_x - second_x) ** 2 + (first_y - second_y) ** 2) ** 0.5
    first, second = arguments.devices
    report = (f"{first} x{first_halves} at ({first_x:.3f}, {first_y:.3f}) um, "
              f"{second} x{second_halves} at ({second_x:.3f}, {second_y:.3f}) um")
    if distance > arguments.tolerance:
        fail(f"input pair centroids differ by {distance:.3f} um, more than {arguments.tolerance:g} um: {report}")
    print(f"centroid: input pair centroids within {distance:.3f} um: {report}")


if __name__ == "__main__":
    main()

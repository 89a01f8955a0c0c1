import argparse
import importlib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

CELLS = ["sample_hold", "ramp", "comparator"]


def modules():
    """The cell modules that exist, in drawing order."""
    here = os.path.dirname(os.path.abspath(__file__))
    found = []
    for name in CELLS:
        if os.path.exists(os.path.join(here, name + ".py")):
            found.append((name, importlib.import_module(name)))
    return found


def draw_cell(name, module):
    """A fresh layout holding one drawn cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = module.draw(layout)
    if cell.name != name:
        raise RuntimeError(f"{name}.draw made a cell named {cell.name}")
    return layout, cell


def write_gds(folder):
    os.makedirs(folder, exist_ok=True)
    for name, module in modules():
        layout, cell = draw_cell(name, module)
        layout.write(os.path.join(folder, name + ".gds"))
        print(f"{name}: {cell.dbbox().width():.2f} x {cell.dbbox().height():.2f} um")


def well_table():
    rows = []
    for name, module in modules():
        for junction in module.wells():
            rows.append((name, junction))
    return rows


def print_wells():
    print(f"{'cell':12} {'instance':12} {'model':44} {'cathode':8} {'area um2':>10} {'perim um':>9}")
    for name, junction in well_table():
        print(f"{name:12} {junction['name']:12} {junction['model']:44} {junction['cathode']:8} "
              f"{junction['area']:10.2f} {junction['perim']:9.2f}")


def write_png(filename):
    """A picture of every drawn cell side by side, from KLayout's LayoutView."""
    import klayout.lay as lay

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core_cells")
    x = 0.0
    for name, module in modules():
        cell = module.draw(layout)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(filename)), exist_ok=True)
    view.save_image_with_options(filename, 900, 420, 0, 0, 0, db.DBox(), True)


def main():
    parser = argparse.ArgumentParser(description="Draw the KAHLA core cells.")
    parser.add_argument("--gds", help="folder for one GDS per cell")
    parser.add_argument("--png", help="picture of the drawn cells")
    parser.add_argument("--wells", action="store_true", help="print the well junctions of the drawn cells")
    arguments = parser.parse_args()
    if not (arguments.gds or arguments.png or arguments.wells):
        parser.error("nothing to do")
    if arguments.gds:
        write_gds(arguments.gds)
    if arguments.png:
        write_png(arguments.png)
    if arguments.wells:
        print_wells()


if __name__ == "__main__":
    main()

import argparse
import importlib
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

CELLS = ["bias", "ramp_ref", "ramp", "sample_hold", "comparator", "pump", "level_shifter"]

# PICTURE
VIEW_LAYERS = [("dnwell", (64, 18)), ("nwell", (64, 20)), ("diff", (65, 20)), ("tap", (65, 44)),
               ("poly", (66, 20)), ("met1", (68, 20)), ("met2", (69, 20)), ("met3", (70, 20)),
               ("capm", (89, 44)), ("met4", (71, 20))]
COLORS = {"dnwell": 0xd8c8a0, "nwell": 0xcfe3cf, "diff": 0x2ca02c, "tap": 0x17becf, "poly": 0xd62728,
          "met1": 0x1f4fbf, "met2": 0xbf40bf, "met3": 0x8c6d31, "capm": 0xe0a030, "met4": 0x505050}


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
    for name, (number, datatype) in VIEW_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = node.frame_color = COLORS[name]
        node.dither_pattern = 1 if name in ("met3", "met4") else 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(os.path.abspath(filename)), exist_ok=True)
    view.save_image_with_options(filename, 900, 420, 0, 0, 0, db.DBox(), False)


def main():
    parser = argparse.ArgumentParser(description="Draw the KAHLA analog cells.")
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

"""Write one device of the kit's SG13_dev PCell library to a GDS file (run by $PYTHON_EXE)."""
import os
import pathlib
import sys

KLAYOUT = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path.append(str(KLAYOUT / "python"))
sys.path.append(str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev


def main():
    pcell, output, *pairs = sys.argv[1:]
    given = dict(pair.split("=", 1) for pair in pairs)
    library = pya.Library.library_by_name("SG13_dev")
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        sys.exit(f"device.py: SG13_dev has no PCell {pcell}")
    values = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
    unknown = set(given) - set(values)
    if unknown:
        sys.exit(f"device.py: {pcell} has no parameter {', '.join(sorted(unknown))}")
    values.update(given)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell(pcell, "SG13_dev", values)
    top = layout.create_cell(pathlib.Path(output).stem)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)

    # Labels inside a device would name nets in the extraction, so every text goes.
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    for cell in [cell for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(cell.cell_index())
    if top.bbox().empty():
        sys.exit(f"device.py: {pcell} {pairs} drew nothing")
    layout.write(output)


if __name__ == "__main__":
    main()

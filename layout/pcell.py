# Run as: klayout -zz -r layout/pcell.py -rd cell=npn13G2 -rd params=Nx=5 -rd name=q_nx5 -rd out=FILE.gds
# with KLAYOUT_PATH set to the kit's klayout folder, so that its PCell library loads.
import os

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def fail(message):
    # KLayout ends a -r script with status 0 after an exception, so leave hard.
    print(f"pcell: {message}", flush=True)
    os._exit(1)


# Parameters go in as strings ('2u', '5'), the way the kit's PCells expect them.
values = dict(pair.split("=", 1) for pair in params.split(",")) if params else {}
library = pya.Library.library_by_name("SG13_dev")
declaration = library.layout().pcell_declaration(cell)
if declaration is None:
    fail(f"the kit has no PCell {cell}")
unknown = sorted(set(values) - {parameter.name for parameter in declaration.get_parameters()})
if unknown:
    fail(f"{cell} has no parameter {', '.join(unknown)}")

# STATIC COPY UNDER ITS OWN NAME
# Every device of a core is read into one Magic session, so two sizes of one PCell must not share a name.
layout = pya.Layout()
variant = layout.create_cell(cell, "SG13_dev", values)
if variant is None or variant.bbox().empty():
    fail(f"{cell} {params} drew nothing")
device = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
device.name = name
layout.delete_cell(variant.cell_index())
layout.write(out)

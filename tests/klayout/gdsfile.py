# ============================================================================
# gdsfile.py: GDS layout opened for the read-back check
# ============================================================================

import klayout.db as db

DBU_UM     = 0.001
GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    pass


def read_layout(path, cell_name):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise InputError(f"{path}: cannot read GDS: {error}")
    if header != GDS_HEADER:
        raise InputError(f"{path}: cannot read GDS: no GDS header record")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise InputError(f"{path}: cannot read GDS: {error}")

    if abs(layout.dbu - DBU_UM) > 1e-12:
        raise InputError(f"{path}: database unit is {layout.dbu} um, "
                         f"not {DBU_UM} um")

    tops = [cell.name for cell in layout.top_cells()]
    if cell_name not in tops:
        raise InputError(f"{path}: no top cell {cell_name} "
                         f"(top cells: {', '.join(tops) or 'none'})")
    return layout, layout.cell(cell_name)
